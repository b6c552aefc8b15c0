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
