.. ----------------------------------------------------------------
.. design_review.rst
.. Findings of the plan's reviews and their cover
.. ----------------------------------------------------------------

===============================
Range gate: design review
===============================

1. Findings
===========

The plan was reviewed twice before circuit work, by reviewers who had only
the specification and the plan, worked concrete cases by hand and reported
only faults that they could show. The first review gave R1 to R9, the second
S1 and S2. The table below gives each failing case, its severity, the fix
taken in the circuit and the test or run that covers it. Rows and benches
are those of ``signoff/rangegate.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - R1
     - A ring with a rising lap through the cells holds 0.2 to 0.7 ns that
       the chain lacks. Calibration fixes the ring period, so code 0 moves by
       -(k - 1) E with gate speed k, up to 3.17 ns at ff_cold.
     - blocks delay_code0
     - The ring holds copies of in_buffer, both cells and out_buffer. A
       one-shot fires on the second cell's falling output, re-arms both cells
       at once and ends its pulse when the first cell has re-armed. The target
       count (235) lies between the slow and fast periods. E is 0.37 ns at tt
       against 0.15 ns planned (design note 13).
     - delay_code0 at five corners; the ring bench prints E (overhead_ns)
   * - R2
     - Four cells gave a fixed delay of 0.4 to 0.5 ns that moves by x1.45 and
       x0.72, so code 31 reached 1.11 to 1.2 ns at ss.
     - blocks delay_code31
     - Two cells with long ramps and buffers kept short. The fixed delay is
       0.245 ns at tt, but its corner spread is 0.39 ns against about 0.27 ns
       (design note 10), so code 31 still leaves its limits at ss_cold and
       ff_hot.
     - delay_code31 at five corners; the top bench prints fixed_ns
   * - R3
     - One starving device over a 3.6:1 current range leaves the pull-up
       switch 0.08 V at code 31 at ss_cold, so the cell loses 10 to 20% of its
       current.
     - blocks delay_code31 at ss_cold
     - Starving device of 30 um2 (W = 30 um, L = 1 um), pull-up switch of
       20 um, DAC units and switches sized for 50 mV of margin under VSTARVE.
     - rows headroom_starve, headroom_switch and headroom_dac at ss_cold,
       code 31, trim 63
   * - R4
     - One synchroniser for the window lets the two-edge count move in steps
       of two, so one count was 0.73% of the period against a 0.50% trim step.
     - blocks count_resolution
     - Two counters, on rising and falling ring edges, each with its own
       two-flip-flop synchroniser on its own edge. RING_CLK is taken after the
       first cell.
     - count_resolution from the trim bench; the RTL testbench counts a clock
       of known period at several window phases
   * - R5
     - A linear 6-bit trim with steps under 1% spans at most about 1.66, and
       centred at trim 32 reached only 1.22 times typical.
     - blocks trim_range_fast at a crossing
     - Trim range about 1.6 at the starving device (design note 1), typical
       near trim 25.
     - trim_step, trim_range_slow and trim_range_fast at five corners
   * - R6
     - A restoring inverter small enough for an 18 fF node has a trip-point
       sigma of 8 mV, which puts the calibrated-delay sigma near 1.2%.
     - degrades mismatch
     - Sensing inverter of 8 um / 8 um at L = 0.13 um, trip-point sigma about
       2.4 mV by hand from the kit's threshold mismatch weighted by gm, ramp
       node with 55 fF of MIM.
     - mismatch row, 30 fixed-seed samples
   * - R7
     - A bare VSTARVE line is kicked by 5 to 11% of current when a starving
       device leaves triode, so a trigger soon after cal_done is 60 to 110 ps
       long.
     - blocks ring_startup and delay_code0
     - About 9.5 pF of MOS decoupling from VSTARVE to VDD, ring_en cleared 6
       cycles before cal_done.
     - ring_startup; the top bench fires its first trigger 3 cycles after
       the planned cal_done
   * - R8
     - Settling to 0.1% before each window needs about 10 cycles, which
       pushes calibration past 200 cycles.
     - blocks cal_cycles
     - Settling judged over the window: 8 settle cycles and a 20-cycle
       window, 182 cycles in all.
     - cal_cycles at five corners; the RTL testbench
   * - R9
     - The CI estimate left out the planted faults, which rerun rows at five
       corners, and the 30-sample run.
     - degrades CI time
     - Benches without the trim search are short; faults are to aim at them.
     - CI time stated in the README with the run that measured it
   * - S1
     - At code 0 each ramp start kicks VSTARVE. A 20 MHz trigger, with the
       trigger low 45 ns of 50, leaves the line low and adds up to about
       138 ps, while every bench triggers only after quiet.
     - blocks delay_code0
     - None needed in the circuit as built. The MID precharge (design note 7)
       makes each start share the same charge, and the trains move the delay
       by at most 7 ps from an isolated trigger (ff_hot, code 0), so the case
       did not hold for this circuit.
     - the top bench fires 20 MHz trains of four triggers at codes 0 and 31,
       with the trigger low 45 ns and with it low 4 ns, and reports the worst
       delay in delay_code0 and delay_code31
   * - S2
     - A trigger pulse shorter than the code-0 delay is lost, because a
       rising input re-arms the chain at once.
     - blocks function
     - The datasheet states a minimum trigger low time of 4.0 ns and high time
       of 2.0 ns.
     - every trigger of the top bench's sweep is low for exactly 4.0 ns

2. Findings of the first build and of the second plan
=====================================================

The first build's schematic runs gave R10 to R16 (architecture, Section 9).
A review of the revised architecture by one reviewer, with the specification
and the plan only, gave R17 to R20. The plan of the second build (the second
build's plan document) was reviewed the same way, by hand calculation, and
gave R21 to R28, which changed that plan before it was built. The table below
gives each finding with the fix taken in the circuit and the run that covers
it. Where a fix is not complete, the row says so and the figure stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - R10
     - At trim 32 the ramp stepped to 0.245 V (tt), 0.125 V (ss_cold) and
       0.351 V (ff_hot) within 50 ps of IN_B falling, against a trip near
       0.6 V, because the MID precharge was still on as the switch opened.
     - blocks trim_range rows, delay_code0, delay_code31
     - The MID precharge is removed from the cell. The starving device lifts
       MID to VDD while the switch is off, so nothing drives MID as the
       switch opens. The step at code 0 is now 0.03 to 0.17 V over the
       corners (design note 18).
     - cell bench (``cell``) at five corners
   * - R11
     - Near the trip the ramp node was about 200 fF effective against 55 fF
       of MIM, with MID, the switch channel and the sensing inverter's
       Miller capacitance moving with the corner.
     - blocks trim_range rows
     - The sensing inverter shrank to 3 um / 5.4 um (about 15 fF on the
       ramp). The MIM is 67 fF for a higher starving current.
     - cell bench, slope at the trip
   * - R12
     - The restoring stages took 0.233 ns at ss_cold against 0.125 ns at tt.
     - blocks delay_code31
     - The sensing inverter is PMOS-heavy and its trip follows VDD. The
       restoring time at ss_cold is 0.219 ns against 0.137 ns at tt (1.6
       times), still above the aim of 1.5.
     - cell bench; delay_code31 at five corners
   * - R13
     - A linear 6-bit trim with steps under 1% spans at most about 1.65,
       against the 1.8 to 1.95 that the first build needed, partly through a
       13% mirror loss at ss_cold.
     - blocks trim_range rows, count_resolution
     - A ratio trim law, I = 2.8 IREF (188 + t) / (252 - t), with the top
       three bits thermometer-coded and cascoded mirrors whose drains sit
       at their diodes' voltages. Range 1.772 to 1.775, steps 0.905 to
       0.929% of current at the five corners, and the master current moves
       by -0.9 to +1.1% over the corners against -5.9 to +5.1% before.
     - ``trim_dac`` bench, rows trim_current_step, trim_current_range and
       trim_monotonic at five corners; the trim bench
   * - R14
     - E was 0.50 ns at ss_cold, 0.37 ns at tt and 0.33 ns at ff_hot.
     - degrades delay_code0
     - See R17.
     - ring bench at five corners
   * - R15
     - ring_clk was constrained at 2.2 ns while the fastest reachable ring
       was already near 2.2 ns.
     - degrades the flow rows
     - ring_clk is constrained at 1.8 ns, about 13% below the fastest ring
       of the second build (trim 63 at ff_hot, 2.07 ns on the schematic),
       to cover extraction and mismatch. The routed trim search meets it at
       both kit corners with the 5% derate.
     - flow rows
   * - R16
     - The drift, headroom and mismatch benches were decks written from
       Python though none of them searches.
     - cosmetic
     - Drift and mismatch are plain decks with a post step. Headroom stays a
       command bench, because it holds device copies at voltages taken from
       the chain in the same run, and the code DAC, now extracted, is judged
       on copies of its unit held at each weight's tail voltage.
     - the benches themselves
   * - R17
     - With E of 0.33 to 0.50 ns the code-0 budget reached about 153 ps
       against 150 ps.
     - blocks delay_code0
     - The one-shot fires on the cells' trip flags (FIRE) rather than on
       their outputs, the first ring cell is re-armed by an 8 um NMOS on its
       ramp, and RING_CLK is tapped through a minimum inverter pair. E is
       0.168 ns at tt but spreads from 0.077 ns (ff_hot) to 0.311 ns
       (ss_cold), 0.23 ns against the aim of 0.12 ns.
     - ring bench at five corners; delay_code0
   * - R18
     - An interleaved block listed as a parent hides the leaf's layout, and a
       listed wrapper used by one path moves the calibrated delay.
     - blocks delay_code0
     - starved_quad holds all four cells interleaved (chain 1, ring A,
       chain 2, ring B) with the ports of both paths. It passes DRC and LVS
       in its own configuration. It is not yet put back into the core.
     - ``signoff/starved_quad.toml``, row path_ratio
   * - R19
     - A ramp timed from near 0 V needs about 1.5 times the current, and a
       1:1 diode raises the supply near 220 uA.
     - degrades delay_code0 and supply_current
     - The switch stays on the ramp side, the diode is half the starving
       device, 10 pF stay on VSTARVE, and the supply bench was run early.
       The supply at trim 63 and code 31 was 253 uA with a VNM diode of 11
       units and is 241.7 uA with 12 (design note 21), under the limit of
       250 uA but over the aim of 200 uA.
     - supply_current; the kick bench
   * - R20
     - The re-arm and trip-point terms of the mismatch budget summed near
       1.25%.
     - degrades mismatch
     - The sensing inverter keeps 1.1 um2 of gate for a trip sigma near
       3.4 mV. The 30-sample run is repeated at ss_cold as a row of the
       project's own.
     - rows mismatch (tt) and mismatch_ss_cold
   * - R21
     - MID's share ends at the switch's threshold, so the step moves by 2.3
       over the corners, and the plan's sizing put ss_cold above trim 63.
     - blocks delay_code0
     - The step stays under 0.2 V at code 0 but still moves with the
       corner, and at code 31 the timed swing moves from 0.40 to 0.60 V. The
       VNM diode of 12 units places typical near the middle of the range.
     - cell bench; trim bench at five corners
   * - R22
     - At code 31, trim 63 and ss_cold a 20 um switch left the starving
       device 30 mV above saturation.
     - degrades delay_code31
     - The switch is 28 um. The starving device keeps 9.6 mV above
       saturation there and the switch drops 61 mV.
     - rows headroom_starve, headroom_switch and headroom_dac at ss_cold
   * - R23
     - Each ramp start kicks VSTARVE by about 3 mV, so an isolated trigger
       and the free-running ring see different currents.
     - blocks delay_code0
     - Measured before any compensation was added: the kick bench compares
       an isolated trigger with a 20 MHz train at code 0 (design note 19).
     - kick bench at tt and ss_cold; the top bench's trains
   * - R24
     - E scales with gate speed, so a target taken at tt leaves code 0 3%
       short at ss_cold.
     - degrades delay_code0
     - The target count is 250, set half a trim step short of 3.0 ns plus
       the mean of the slow and fast overheads (0.19 ns), so the search
       rounds to the nearest trim.
     - delay_code0 at five corners
   * - R25
     - With the diode at a quarter of the starving device the line settled
       to 0.25 LSB after the MSB step at ff_hot.
     - degrades delay_code0
     - The diode is half the starving device. The window-averaged error
       after the MSB step is 0.132 LSB at worst (fast transistors, 85 C,
       1.08 V).
     - settle bench, row trim_settle_lsb at five corners
   * - R26
     - The 31 to 32 trim step swaps 63 units and stays under 1% of delay at
       3 sigma only with a unit sigma of 1%.
     - degrades trim_step
     - The top three bits are thermometer-coded, so no step swaps more than
       15 fingers. Over 30 mismatch samples at tt the worst current step is
       1.045% (about 0.94% of delay) and no step reverses.
     - trim_dac bench, 30 samples at tt (outside CI)
   * - R27
     - The plan gave no mismatch budget, and the sensing trip could put the
       ratio sigma at 1.2%, or 2.05% with the trim step added whole.
     - degrades mismatch
     - The trim step enters the mismatch figure as a share of one step drawn
       from the sample's seed, and the sensing pair keeps 1.1 um2 of gate.
     - rows mismatch and mismatch_ss_cold
   * - R28
     - The plan's step figures, ring period and fastest corner were off.
     - cosmetic
     - The law was re-chosen (188 and 252) so that no step exceeds 0.93% of
       current, and the fastest ring is taken at ff_hot.
     - trim_dac bench

3. Review of the changes made while building
============================================

Three changes to the cell, the ring and the bias were built without review
(the second build's plan, Section 8). They were reviewed afterwards in the
same way, by one reviewer with the specification and the plan only, working
by hand. R29 was fixed afterwards by re-arming the chain's first cell from
the trigger (the plan's Section 9, design note 28), which the next section
reviews.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix proposed
     - Covered by
   * - R29
     - The MID restore of the ring's first cell turns off as that cell's
       switch opens and puts 3.4 fC (ss_cold) to 4.5 fC (ff_hot) onto its
       ramp, 3.0 to 4.0% of the code-0 delay, which the chain never sees.
       Each picosecond in which the restore and the switch conduct together
       adds 1 to 3 fC more, so an edge skew of about 1 ps sigma adds 1.5% to
       the mismatch sigma.
     - blocks delay_code0 and mismatch where the edges overlap, degrades
       delay_code0 otherwise
     - Give all four cells the same restore, driven from the complement of
       IN, and delay the switch's gate so that the restore is off before the
       switch opens. The ring's first cell then takes PULSE on its input.
     - row path_ratio of ``signoff/starved_quad.toml`` (0.969 to 0.984
       today, design note 23); a fixed-seed run of the same bench
   * - R30
     - With the 12-unit VNM diode typical lands near trim 32 rather than 27,
       and with the larger MID step of the 67 fF ramp ss_cold may need the
       whole range up to trim 63, with about 0.1% to spare.
     - degrades delay_code0 at ss_cold
     - Raise the master current by about 4% so that typical calibrates near
       trim 27, from the new cell's slow and fast ring periods.
     - the top bench's calibrated trim at five corners

4. Review of the chain's re-arm and the target count
====================================================

The re-arm of the chain's first cell from the trigger and the target count of
242 (the plan's Section 9) were built first and reviewed afterwards, by one
reviewer with the specification and that section only, working by hand. The
table gives each finding with the fix taken or the reason for none.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R31
     - The chain's first cell is re-armed by TRIG, a 50 ps edge from 50 ohm
       at every corner, while the ring's is re-armed by PULSE from a NAND
       whose edge slows to about 150 ps at ss_cold. Each femtocoulomb of
       difference in the restore charge between the two first cells moves
       code 0 by about 0.8%, so a slew-dependent share of the 3 to 4 fC
       can leave 0.7 to 0.9% that calibration does not remove, with a sign
       that may change between ss_cold and ff_hot.
     - high
     - Not fixed in this build. The drawn leaf driven from equal edges
       gives a ratio of 0.9998 at five corners and four crossings, and the
       difference that the real edges leave is part of E, which the ring
       testbench and the calibrated code-0 row measure at every corner.
       A copy of the one-shot's NAND in front of the chain would give both
       first cells the same edge and is the fix to take if code 0 misses.
     - ring testbench (E), top testbench row delay_code0 at five corners
   * - R32
     - With E of 0.39 ns at ss_cold and 0.22 ns at ff_hot, count 242 places
       code 0 at 2.90 to 2.93 ns and 3.07 to 3.10 ns, 1.6 to 1.8% from the
       limits, so a chain-to-ring sigma of 1% leaves 2 to 3% of parts
       outside at each extreme corner.
     - medium
     - The E spread stands in ``signoff/pending`` against its aim of
       0.12 ns. The target sits at the middle of the spread.
     - mismatch row (tt and ss_cold), ring testbench
   * - R33
     - A 400 ns window holds floor(800 ns / T) edges or one more, by phase,
       so the decision falls between 3.292 and 3.306 ns and code 0 at
       ff_hot can reach 3.114 ns.
     - medium
     - The counters run freely through the window, so the phase is that of
       the ring at the window's start. The RTL testbench checks the search
       against the ideal count within one edge.
     - logic testbench, top testbench row delay_code0
   * - R34
     - The smallest E may lie at fast transistors, 1.32 V and -20 C rather
       than at ff_hot, where code 0 could reach 3.12 to 3.14 ns.
     - medium
     - That case is the ff_cold corner, which every row of the top
       testbench runs.
     - top testbench row delay_code0 at ff_cold
   * - R35
     - 3.29 ns less 0.39 ns gives 2.90 ns at ss_cold, not 2.92 ns, and E was
       raised by a flat 2.4% while the measured gap was 2.4 to 3.1%.
     - low
     - The plan and design note 29 give 2.90 to 2.93 ns. E is taken from
       the ring testbench with the re-arm in place, not from the gap.
     - ring testbench at 5efa7ca
   * - R36
     - The trigger gains about 30 fF (the 8 um re-arm gate with its
       overlap and the REARM inverter), not 15 fF. Behind 50 ohm that is
       1.5 ps.
     - low
     - The plan's figure is corrected. No change to the circuit.
     - none needed
   * - R37
     - A disturbance that holds TRIG near 0.45 V for 100 ps half turns on
       the 8 um re-arm NMOS and drains about 10 fC from the ramp, adding
       about 0.25 ns while the input buffer never switches.
     - low
     - Not fixed. The specification's trigger comes through 50 ohm with
       clean 50 ps edges, and the datasheet asks for a clean trigger. The
       NAND copy of R31 would also remove it.
     - none, stated in the datasheet's triggering section

5. Review of the recalibration request
======================================

The recalibration request (CAL_REQ) changes the calibration sequence, so its
plan was reviewed before it was built, by a reviewer who had only the
specification and the plan. The reviewer worked the cases by hand from the
plan's own figures and simulated nothing. The table below gives the faults
found. Cases that held were a request near a clock edge, a request held
high, CAL_REQ high through reset, the settling from code 31 and trim 63
within START (0.28% left when the first window opens), RST_N during a
recalibration and the supply current of the three added flip-flops.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A request raised 10 to 30 ns before CAL_DONE rises reaches the end
       of its synchroniser in the first DONE cycle, so CAL_DONE is high
       for one or two cycles only. A host that starts on that edge
       triggers at trial trims.
     - medium
     - A request is taken only after DONE has lasted two cycles, and the
       edge detector runs in every state. CAL_DONE is never high for less
       than three cycles, and a request raised after CAL_DONE is seen high
       is never lost.
     - logic testbench: request rise swept around CAL_DONE's rise
   * - Q2
     - A request raised during a calibration and held is dropped, and no
       new edge follows, so no recalibration runs.
     - low
     - The datasheet gives the handshake. CAL_REQ may rise only while
       CAL_DONE is high, and CAL_DONE falling is the acknowledge.
     - logic testbench: request held from cycle 100 of the reset
       calibration
   * - Q3
     - A 20 ns RST_N pulse taken at code 31 opens the first window about
       200 ns after the code step, with 3% of the current error left, which
       can end the search one step low.
     - medium
     - The datasheet gives a minimum RST_N low time of 8 reference cycles
       once the chain has run at a code other than 0. The reset path is
       unchanged, so the reset calibration keeps its 182 cycles.
     - none, stated in the datasheet's calibration section
   * - Q4
     - The planned transistor check triggered at code 31 after the
       recalibration, gave CODE_IN no time at 31 before the request, and
       asked for the same trim twice, which one edge of window phase can
       break.
     - low
     - The recalibration testbench holds code 31 for 300 ns before the
       request, returns CODE_IN to 0 while CAL_DONE is low, triggers 75 ns
       after CAL_DONE, and accepts trims one step apart.
     - recalibration testbench at tt
   * - Q5
     - The delay during a recalibration starts near the code-31 value
       while VSTARVE leaves it, so it spans about 1.0 to 4.4 ns, not 2.2 to
       4.4 ns.
     - low
     - The datasheet gives 1.0 to 4.4 ns, and states that the delay is not
       valid from the rise of CAL_REQ until 75 ns after CAL_DONE rises.
     - recalibration testbench at tt: trigger in START

6. Review of the third build
============================

The third build met every locked row at the five corners except code 31 at
the slow corners. Its review worked from the build's own runs and short runs
of its benches on the extracted cells (T1 to T10 and T15), and one more
reviewer read the benches and circuits for figures met only by omission
(T16 to T18). T11 to T14 come from the review of the revised plan. The
table below gives the fix taken in the fourth build and the test or run that
covers each. Where a fix is not built yet, the finding stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Code 31 at 1.203 ns (ss_cold) and 1.192 ns (ss_hot). The fixed part
       spreads by 1.95 over the corners where code 31 tolerates about 1.4.
     - blocks delay_code31
     - A gain of 1 + g/8 (g = 0 to 5) on the 31 switched units, through a
       second array of the same units on its own gate line (gain_dac), set
       at calibration from the ring's period at code 31.
     - delay_code31 at five corners, top testbench, extracted code DAC,
       gain array and starved cells
   * - T2
     - The calibrated trim code does not measure the fixed delay, so a gain
       keyed on the trim fails at the crossings.
     - blocks delay_code31 at the crossings
     - The gain is keyed on a 6-cycle window of the replica ring at code 31
       and gain 1, after bit 1's decision.
     - top testbench at the five crossings (design note 41)
   * - T3
     - The model's law t_f + Q/I misses its own fit points at ss_cold by
       -1.29 to +2.71%.
     - degrades model_agreement
     - Not built. The model takes the gain as an input, but the 1/I^2 term
       and the fit at the logic's trim wait for the next build.
     - listed in ``signoff/pending``
   * - T4
     - The parameter reader counted lines, not names, so a file with one
       name missing and another repeated loaded.
     - degrades logic_bench and the records
     - The reader keeps one bit per name and refuses a missing or repeated
       name.
     - pytest ``test_logic_params.py`` with two bad files in
       ``tests/cases/``
   * - T5
     - The counts crossing from RING_CLK into CLK_REF were untimed, and the
       model's ring had a 50% duty against 44.3% measured at ss_cold.
     - degrades count_resolution
     - An 8 ns maximum delay on the counter-to-decision paths, the model's
       duty at 44.3% and the logic testbench's count tolerance at 1.114.
     - flow rows; logic_bench
   * - T6
     - The code DAC's DNL row had no mismatch samples.
     - degrades the DNL row
     - A row of 30 fixed-seed samples at tt and ss_cold, every sample held
       to 0.5 LSB.
     - code_dac configuration, row dnl_mismatch
   * - T7
     - Four datasheet sentences were out of date (the DAC mismatch run,
       CLK_REF after calibration, the jitter term, the starved-cell table).
     - cosmetic
     - Corrected in the datasheet where this build changes them. The
       simulated code step at both gains and the supply change after
       calibration are not run yet.
     - the datasheet; the missing runs in ``signoff/pending``
   * - T8
     - The first trigger came 73 ns after CAL_DONE against the datasheet's
       75 ns.
     - cosmetic
     - The first trigger comes 78 ns after CAL_DONE.
     - top testbench stimulus, pytest ``test_stimulus.py``
   * - T9
     - The four starved cells have no end dummies.
     - degrades delay_code0 at drawing
     - Waits for the drawing of the delay path.
     - listed in ``signoff/pending``
   * - T10
     - The VNM diode sits in the trim DAC, across a block boundary from
       the code DAC units.
     - cosmetic
     - Waits for the core floorplan.
     - listed in ``signoff/pending``
   * - T11
     - A code-31 window after the search leaves the release too short to
       bring VSTARVE back, so the first trigger is 53 to 102 ps short.
     - blocks delay_code0
     - The window sits before bit 0's eight settle cycles.
     - top testbench's first trigger after CAL_DONE at five corners;
       recalibration testbench
   * - T12
     - Gain units steered into VDD when off would draw current at tt.
     - blocks supply_current
     - No current flows into the gain array's VNG diode at g = 0, so the
       gain units are off at their gates. Their leakage is at most 447 nA
       (ff_hot).
     - gain_dac configuration, row off_na
   * - T13
     - Whole extra units per weight give only whole gains, and rounded
       units break the binary ratio.
     - blocks delay_code31 at the crossings, headroom rows
     - Steps of 1/8 up to 13/8, every weight on one gate line. The starving
       device, switch and VSTARVE diode are 1.3 times wider.
     - gain testbench at the corners and crossings (design note 38);
       headroom rows at g = 5
   * - T14
     - A static ring of one fixed path runs above 2 GHz.
     - degrades the flow rows and CI time
     - Not taken; the replica ring at code 31 is the measure.
     - none needed
   * - T15
     - The supply testbench left out the logic's own switching, about
       27 uA with the search's 31 flops on CLK_REF.
     - blocks supply_current
     - A latch-based clock gate (sg13g2_lgcp_1) stops the search's clock
       after CAL_DONE. The supply testbench holds the thirteen flip-flops,
       the gate and the ten clock buffers that stay on CLK_REF in the
       routed netlist.
     - supply_current at tt; logic_bench's gate checks; flow rows
   * - T16
     - At fast transistors, 85 C and 1.08 V the search ends at trim 0 and
       code 0 reads 2.90 ns.
     - blocks trim_range_slow at a crossing
     - Not built. The trim law's span must grow by about 5%.
     - listed in ``signoff/pending``
   * - T17
     - PULSE, A_FIRE and B_FIRE had no wire estimate.
     - degrades delay_code0
     - 5 fF on PULSE, A_FIRE, B_FIRE and on the chain's matching nets
       (FIRE1, FIRE2, MID_DLY, A_OUT), and the target count re-set to 237.
     - delay_code0 at five corners, top testbench
   * - T18
     - The trim DAC's range row read VNM, not the diode current that sets
       the delay.
     - degrades the trim range rows
     - The row reads the VSTARVE diode's current. It reads 1.70 to 1.73,
       under its 1.75, until the trim law is widened (T16).
     - trim_current_range, listed in ``signoff/pending``
   * - T19
     - Calibrated at one supply end, run at the other: codes 0 and 31
       leave their limits at slow transistors, -20 C.
     - degrades the datasheet
     - Datasheet and README require CAL_REQ after a supply change.
     - listed in ``signoff/pending``

7. Review of the fourth build's plan
====================================

The plan of the fourth build (revision, sections 10 to 16) was reviewed once
before it was built, by a reviewer who had only the specification and the
plan and worked by hand calculation. The plan was changed as its section 17
says. The table below gives the faults found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With VNG grounded at g = 0 and a one-unit diode at g/8 Iu, VNG must
       slew 0.35 V on 0.26 uA, 0.8 to 2.3 us, longer than the 560 ns left
       before CAL_DONE.
     - blocks delay_code31 at g = 2 corners
     - The VNG diode holds eight units fed with g Iu, and nothing pulls VNG
       down at g = 0.
     - gain_dac configuration, row settle_pct (at most 0.0018%)
   * - G2
     - The gain array and generator draw 10 to 16 uA at code 31 and g = 1,
       more than the 6.8 uA left under 250 uA at trim 63.
     - blocks supply_current
     - The row is taken in the state calibration leaves at tt (trim and
       gain at tt, two trim codes above the chain-delay search's trim 18), with the
       logic's free-running cells.
     - supply_current at tt
   * - G3
     - A 15% wider starving device leaves about 2 mV of margin at g = 5,
       trim 63, ss_cold.
     - blocks headroom_starve
     - 1.3 times wider starving device, switch and diode.
     - headroom rows at ss_cold, g = 5 (11.1 mV, 56.0 mV, 90.2 mV)
   * - G4
     - The thresholds assumed a constant 58 ps step, while the step falls
       with the current, so code 31 drifted up to 1.078 ns.
     - degrades delay_code31
     - The thresholds come from the chain's code-31 delay at each gain and
       the ring's period at five corners (design note 41).
     - delay_code31 at five corners and at the crossings
   * - G5
     - A clock gate whose enable leaves out reset keeps the gated
       registers at X in Icarus.
     - blocks logic_reset
     - The enable holds the synchronised reset, and every gated register
       resets asynchronously.
     - logic_reset
   * - G6
     - The plan's gain current at g = 5 was 22.7 uA, not 65 uA.
     - cosmetic
     - Corrected in the plan's section 17.
     - none needed
   * - G7
     - A schematic gain array leaves the code-31 row off the extracted
       layout.
     - blocks delay_code31 (extracted)
     - The gain array is drawn as a leaf of its own with DRC, LVS and its
       own rows on its extraction. The range gate's decks simulate its
       schematic for CI time (design note 43).
     - gain_dac configuration; top testbench with the gain array
       extracted at ss_cold and ss_hot (signoff sim at bf99326); listed in
       ``signoff/pending``
