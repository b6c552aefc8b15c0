.. ----------------------------------------------------------------
.. datasheet.rst
.. Range-gate delay generator datasheet
.. ----------------------------------------------------------------

=============================================
hilo-rangegate: range-gate delay generator
=============================================

1. Description
==============

The range gate delays the falling edge of a trigger by 1.0 to 3.0 ns under a
5-bit code, on the 1.2 V sg13_lv devices of IHP SG13G2. Two current-starved
inverter cells set the delay. Their starving current is the sum of a fixed
base of 11 units and five binary-weighted switched currents of 1, 2, 4, 8 and
16 units, each scaled by a gain of 1 + g/8 (g = 0 to 5), steered into one
PMOS diode that is mirrored into a starving device of 62.4 um by 0.7 um in
each cell. The ramp of each cell starts without a
precharge of the node between the starving device and its switch, and is
timed on 67 fF of MIM. A 6-bit trim DAC scales the master current by the
ratio (188 + t) / (252 - t), so every trim step is near 0.92% of current. At
reset a successive-approximation search on the trim sets a replica ring
oscillator, built from copies of the input buffer, both cells and the output
buffer, to the period that corresponds to 3.0 ns at code 0. One short window
of the ring at code 31 then measures the gate speed, and the gain is set
from it, so that code 31 lands near 1.0 ns at every corner. The ring is then
stopped and the chain serves the user's code. A recalibration can be
requested at any time after the first one, for example after a change of
temperature or of the supply, and the calibration holds only at the supply
at which it ran (section 4.2).

The blocks and their signals are shown below.

::

  IREF 10 uA -> bias_mirror -> trim_dac (6 b) -> code_dac (11 + 31 units) -> VSTARVE
                                  ^ trim[5:0]    gain_dac (31 units x g/8) -->|
  CLK_REF, RST_N, CAL_REQ -> rangegate_cal (SAR) <- RING_CLK <- ring A, B <----+
                                  | dac_code[4:0], gain[2:0], ring_en          |
  CODE_IN[4:0] -------------------+                                            v
  TRIG (50 ohm) -> in_buffer -> chain cells 1, 2 (starved_quad) -> out_buffer -> OUT

2. Pins
=======

The pins of the top cell ``rangegate_top`` are listed below.

=========== ========= =====================================================
Pin         Direction Function
=========== ========= =====================================================
VDD         supply    1.08 to 1.32 V
VSS         supply    ground
IREF        input     10 uA reference current into the pin
TRIG        input     trigger, 50 ohm source, falling edge delayed
CLK_REF     input     50 MHz reference clock, runs at all times (section 4.4)
RST_N       input     reset, low active, calibration starts at its release
CAL_REQ     input     recalibration request, rising edge, synchronised
CODE_IN4..0 input     delay code, 0 = 3.0 ns, 31 = 1.0 ns
OUT         output    delayed trigger, drives 60 fF
CAL_DONE    output    high once a calibration has finished, drives one
                      standard-cell input (sg13g2_buf_1 in the testbenches)
=========== ========= =====================================================

3. Operating conditions
=======================

The IP is specified under the conditions below. The five corners of section
5 combine the process corners with the ends of the supply and temperature
ranges.

==================== ================================================
Condition            Value
==================== ================================================
Supply VDD           1.08 to 1.32 V
Temperature          -20 to 85 C
Reference current    10 uA into IREF
Reference clock      50 MHz on CLK_REF
Trigger source       50 ohm, 50 ps edges
Output load          60 fF
==================== ================================================

VDD may lie anywhere in its range, but the calibration holds only at the
supply at which it ran. A change of VDD after calibration moves the delay,
so CAL_REQ must be raised after any change of supply (section 4.2).

4. Operation
============

4.1 Calibration
---------------

The calibration runs in reference cycles after the release of RST_N.

========= ======= ===========================================================
Phase     Cycles  Action
========= ======= ===========================================================
start     2       ring enabled, trim 100000, code held at 0, gain 0
bit 5     29      8 settle cycles, a 20-cycle window of both edge counters
                  and one decision: the trial bit is kept if the count is at
                  most the target
bit 4     28      the same with 7 settle cycles
bits 3-1  3 x 27  the same with 6 settle cycles
gain      7       code 31, one settle cycle and a 6-cycle window
bit 0     29      code 0 again, 8 settle cycles, window and decision, the
                  gain set at the end of the first settle cycle
release   6       ring stopped, bias line recovers
done              CAL_DONE set, the delay code follows CODE_IN
========= ======= ===========================================================

CAL_DONE rises 182 reference cycles after reset release. The target count is
237 edges in a 400 ns window, which stops the search at ring periods of
3.36 ns or more. The settle phases are shorter where the trim step is small,
so that the gain window costs no cycles. The gain g is the number of the
thresholds below that the gain window's count lies at or under. A slower
ring gives fewer counts and a larger gain.

========= ======= ======= ======= ======= =======
Threshold g >= 1  g >= 2  g >= 3  g >= 4  g = 5
========= ======= ======= ======= ======= =======
Count     182     168     159     153     148
Period    1.319   1.429   1.509   1.569   1.622
========= ======= ======= ======= ======= =======

Periods are the ring's period at code 31 in ns. The thresholds come from
the chain's code-31 delay at each forced gain and the ring's period at code
31 at the five corners (design note 41). Once the chain has run at a code other than 0, RST_N must
stay low for at least 8 reference cycles, so that the starving bias line has
settled to code 0 before the first window opens.

TRIG must idle high while CAL_DONE is low. Each falling edge of the chain
draws charge from the starving bias line that the ring shares, and an edge
inside a count window can move the count.

4.2 Recalibration
-----------------

The calibration holds at the supply at which it ran. At a held trim, gain
and code the delay depends on VDD, most strongly at slow transistors, where a
move of VDD across its range after calibration takes the delays at codes 0
and 31 beyond their limits. CAL_REQ must therefore be raised after any change
of supply, once VDD has settled at its new value, as after a change of
temperature.

A rising edge on CAL_REQ starts a new calibration once CAL_DONE has been high
for two reference cycles. CAL_REQ passes through a two-flip-flop
synchroniser, so CAL_DONE falls about 3 cycles after CAL_REQ rises, and that
fall is the acknowledge. The trim then returns to 100000, DAC_CODE and the
gain return to 0 and the ring starts. The logic waits 8 cycles for the bias line to settle
from the user's code, and then runs the search and release of the reset
calibration.

The handshake is as follows. CAL_REQ may rise only while CAL_DONE is high,
and must then stay high for at least two reference cycles. A request that
rises before CAL_DONE has risen, during a calibration or just ahead of its
end, is ignored, and a request held high starts one calibration only.
CAL_DONE, once high, stays high for at least three cycles. Where no
acknowledge follows within 4 cycles, CAL_REQ must be low for two cycles
before it is raised again.

The recalibration runs as below, in reference cycles from the rise of
CAL_REQ. The phase of the request against CLK_REF moves every event by up to
one cycle.

===== ======================================================================
Cycle Event
===== ======================================================================
0     CAL_REQ rises
3     CAL_DONE falls, the ring starts, the trim returns to 100000, DAC_CODE 0
11    the search starts, after 8 cycles in which the bias line settles
185   the ring stops
191   CAL_DONE rises and DAC_CODE follows CODE_IN again
===== ======================================================================

The IP is unavailable for 191 cycles (3.82 us), and the first valid trigger
may come 75 ns after CAL_DONE rises, about 3.9 us after the request. A low
RST_N during a recalibration stops it and starts the reset calibration.

During a recalibration the chain still delays TRIG, but at code 0 and the
trim under trial, while the bias line moves from the user's code. The delay
is then anywhere from about 1.0 to 4.4 ns and is not valid from the rise of
CAL_REQ until 75 ns after CAL_DONE rises again. TRIG must idle high from the
ninth cycle after CAL_DONE falls until CAL_DONE rises. A trigger in the
first 8 cycles leaves at least 8 more cycles, about 3.6 time constants of
the bias line, before the first window opens.

The recalibration testbench runs the whole circuit at tt (extracted core,
logic acting): reset calibration, a trigger at code 0, CODE_IN at 31 for
300 ns with one trigger, a CAL_REQ pulse, one trigger in START, CODE_IN back
to 0, and a trigger at code 0 after CAL_DONE rises again. Its figures are
listed below (signoff sim of the recalibration testbench at def0286; the CI
run at c738ba5 gave the same figures). The CI run at 198d570, with CAL_DONE
loaded by one standard-cell input and the testbench in a configuration of
its own, gave 3.0406 ns and 3.0405 ns for the two code-0 delays, 1.8107 ns
for the trigger in START and 2.6075 cycles for the acknowledge, and the
other figures unchanged.

The table and the calibration trace below are the third build's, before the gain
of the switched units. The present build's recalibration rows are in the
table of section 5 (CI run at 6ac2121, extracted core, calibrations at
trtol = 3). That run gave 3.043 ns at code 0 after the reset calibration,
0.983 ns at code 31, 1.792 ns for the trigger in START and 3.012 ns at code
0 after the recalibration. The trim was 17 after the reset calibration and
18 after the recalibration, one step, the most that its row allows. The
request took 2.608 cycles to the acknowledge and 190.6 cycles to CAL_DONE.

============================================== ==============
Figure                                         Value
============================================== ==============
reset release to CAL_DONE                      181.36 cycles
code-0 delay after the reset calibration       3.039 ns
code-31 delay                                  1.064 ns
CAL_REQ rise to CAL_DONE fall                  2.61 cycles
CAL_REQ rise to CAL_DONE rise                  190.61 cycles
delay of the trigger in START (not valid)      1.809 ns
code-0 delay after the recalibration           3.040 ns
trim after each calibration                    17 and 17
============================================== ==============

Both searches took the same decisions (trims 32, 16, 24, 20, 18 and 17).
The trim code and CAL_DONE of that run are plotted below. The short spikes
mark decisions where one trim bit has switched and the next not yet.

.. image:: plots/calibration_trace.png

4.3 Triggering
--------------

The chain may be triggered from 75 ns after the rising edge of CAL_DONE. The
whole-circuit testbench fires its first trigger 78 ns after it. A trigger
must stay low for at least 4.0 ns and high for at least 2.0 ns. A rising
trigger re-arms the chain at once, so a shorter low pulse can lose its output
edge at code 0. TRIG also drives the re-arm of the chain's first cell
directly, ahead of the input buffer, so it must have clean edges. A level held
near 0.45 V for about 100 ps drains part of the first ramp and adds delay
without switching the buffer. The testbench's code sweep steps one code at a
time and fires 100 ns after each change. The starving bias line's time
constant is about 44 ns at code 0 (DAC development bench, tt, schematic), so
after 100 ns, about 2.3 time constants, what is left of a one-code step is
under 1% of the current at code 0. A jump from code 31 to code 0 settles to
within 1% of the code-0 current as listed below (code step testbench, a
copy of the VSTARVE diode reading its current, trim 17, signoff sim at
1e641b3, whose deck equals the one that ran). The largest gain starts from 1.46 times the code-31
current and takes about 8 ns longer.

========= ============== ==============
Corner    gain 0 (ns)    gain 5 (ns)
========= ============== ==============
tt        165            173
ss_cold   155            162
ff_hot    178            187
========= ============== ==============

A trigger may therefore follow a jump across the whole code range by 200 ns.

4.4 Clock after calibration
---------------------------

After CAL_DONE rises, a latch-based clock gate (sg13g2_lgcp_1) stops the
clock of the search's registers, so trim, gain and the sequencer hold still.
CLK_REF keeps running into thirteen flip-flops: the reset and request
synchronisers, DONE's age counter, CAL_DONE and the DAC_CODE register. CODE_IN
is sampled on every rising edge of CLK_REF and reaches the code DAC with that
edge. It is timed as changing up to 4 ns after a rising edge of CLK_REF (the
flow's input delay), so it must be driven from the CLK_REF domain. The gate
opens again on a request that is taken, and while RST_N is low.

5. Characteristics
==================

.. include:: characteristics.rst

The delay against code after calibration at the five corners is plotted
below from the top testbench of the |run| (extracted core). The limits at
codes 0 and 31 are marked.

.. image:: plots/delay_vs_code.png

The code-0 delay against trim at the five corners is plotted below from the
trim testbench of the |run| (extracted core), with the 3.0 ns target.

.. image:: plots/trim_sweep.png

The model's error against the transistor sweep of the same 32 codes is
plotted below for the five corners, from the |model run| (model against the
extracted core).

.. image:: plots/model_error.png

The jitter figure is an estimate from .noise of the summed starving current
of the two cells, integrated from 1 kHz to 500 MHz and scaled by the ramp
time over the cell current. ngspice has no periodic noise analysis and its
devices are silent in a transient, so the figure is not a transient jitter.
It is taken at the trim where a search on the chain's own code-0 delay ends,
not after the ring's search.

The supply current is taken in the state that calibration leaves at tt,
trim 20 and gain 1 (two trim codes above the trim of the gain testbench's
chain-delay search at tt), with code 31, a 20 MHz trigger and the ring off. The reference
clock runs into the logic's cells that stay on CLK_REF after calibration,
taken from the routed netlist and simulated on transistors: the clock input
buffer, the clock tree, the clock gate and thirteen flip-flops.

The mismatch figure is the spread of the calibrated code-0 delay over 30
fixed-seed samples at tt, taken as the chain-to-ring ratio times the target
period, lengthened by a share of one trim step drawn from each sample's
seed.

6. Real-number model
====================

``model/rangegate_model.sv`` is a real-number SystemVerilog model of the
analog core, with the ports of ``rangegate_core`` (TRIG, TRIM, CODE,
RING_EN, OUT and RING_CLK), for system simulation. A falling trigger gives a
falling OUT after

  delay = t_f + Q / (I_u (B + d) g(t)^p),   g(t) = (188 + t) / (252 - t) x 252 / 188,

where d is the code, summed from its five binary weights, and t the trim.
The trim law is the ratio mirror's, raised to a fitted exponent p because
the code DAC's output conductance compresses it at the starving bias line.
A seeded Gaussian term with the sigma of the jitter estimate is added to
each delay. A rising trigger raises OUT after a fixed time, and a trigger
that rises before OUT has fallen loses its edge, as in the circuit. While
RING_EN is high, RING_CLK toggles every half of the ring period, which is
the code-0 delay at the present trim plus the overhead E. The model holds no
bias-line settling, so a change of code or trim acts at once. Its parameters
are read from a file given by ``+params=FILE``.

The model bench (``signoff/rangegate.toml``, bench ``model``) fits the
parameters at each corner from short transistor runs of the core. Seven
triggers at codes 0, 12 and 31 and trims 0, 32 and 63 give the VSTARVE diode
current and the delay. The currents over g(t)^p are a straight line in code,
whose slope is I_u and whose intercept is I_u B, and p is the exponent with
the least residual. The delays are a straight line in 1/I, whose intercept
is t_f and whose slope is Q. E comes from 200 ns of the ring at the
calibrated trim, and the jitter from the jitter testbench's .noise
estimate. The bench then searches the trim on the chain's own code-0 delay,
runs the SystemVerilog model in Icarus at all 32 codes at that trim, and
compares it with a transistor sweep of the same codes.

The fitted parameters are listed below (signoff sim of the model bench at
4106bef, extracted core; the CI run at c738ba5 fitted the same values). The files ``tb/params/CORNER.params`` hold them
for the logic testbench.

========= ======== ======== ======== ====== ====== ======= ========= ======== =====
Corner    t_f (ns) Q (fC)   I_u (uA) B      p      E (ns)  rise (ns) jit (ps) trim
========= ======== ======== ======== ====== ====== ======= ========= ======== =====
tt        0.356    64.51    1.856    11.24  0.932  0.275   0.637     4.21     18
ss_cold   0.631    74.08    1.733    11.27  0.947  0.384   1.000     3.49     56
ss_hot    0.584    65.66    1.762    11.32  0.940  0.387   1.013     3.95     36
ff_cold   0.225    64.72    1.964    11.17  0.921  0.233   0.434     4.24     7
ff_hot    0.196    63.57    1.963    11.20  0.917  0.246   0.469     4.54     3
========= ======== ======== ======== ====== ====== ======= ========= ======== =====

The model's largest error against the transistor sweep is 0.41% at tt,
2.13% at ss_cold, 0.77% at ss_hot, 0.27% at ff_cold and 0.36% at ff_hot,
against the 3% limit. At ss_cold the error climbs from -1.3% at code 0 to
+2.1% at code 31, because the fixed delay grows with the current there
(design note 35).

The parameters and errors above are the third build's, before the gain of
the switched units and the wider starving devices. The present build's
model bench, in the CI run at 6ac2121 (model against the extracted core),
gives a largest error of 0.48% at tt and 2.46% at most, at ss_cold and code
31, as section 5's table and plot show.

6.1 Long records
----------------

.. include:: records.rst

.. image:: plots/records.png

These records come from the third build, before the gain of the switched
units. Its yield at the slow corners is zero because code 31 lay at 1.21 to
1.24 ns there. They are not yet regenerated for the fourth build. ``make records`` repeats
the transistor runs and rewrites these records and the parameter files.

7. Code DAC layout
==================

The code DAC is drawn from the kit's sg13_lv_nmos and sg13_lv_pmos PCells by
``layout/code_dac.py`` (``make layout``). Its 42 unit fingers of 2 um by 4 um
lie in three rows of quads, pairs and single fingers, each piece on its own
diffusion. A row of tied-off dummy pieces lies above and below the array, a
dummy finger ends every row, and a substrate ring encloses them. Every
weight's centroid lies on the centre finger, which carries bit 0. Only one
weight can own the centre, so the base's odd three units sit at piece
positions whose offsets sum to zero. The script stops if a centroid moves off
the centre. The switches, drawn as one pair a bit that shares the tail
diffusion, and the complement inverters stand to the right of the array.

The array plan is listed below by row, with its pieces from left to right
as fingers and weight. Each row also has a dummy finger at both ends.

==== ====================================================================
Row  Pieces
==== ====================================================================
+1   4 bit 3, 2 bit 2, 1 bit 1, 1 dummy, 1 base, 2 base, 4 bit 4
0    4 bit 4, 2 base, 1 base, 1 bit 0, 1 dummy, 2 base, 4 bit 4
-1   4 bit 4, 2 base, 1 dummy, 1 base, 1 bit 1, 2 bit 2, 4 bit 3
==== ====================================================================

.. image:: plots/code_dac_layout.png

The drawn DAC has a configuration of its own, ``signoff/code_dac.toml``, with
zero DRC errors in the kit's deck, an LVS match of 27 devices and 9 ports,
and an area of 3614 um2. Its testbench sets each of the 32 codes as an
operating point, with a bench current of 13.5 uA into a VNM diode of eleven
unit fingers and the VSTARVE diode as load. The figures on the extracted
netlist are listed below (signoff run of the code_dac configuration in the
CI run at c738ba5, with the 26.2 um VSTARVE diode of design note 32 as
load). The non-linearities are in LSB of the average step from code 0 to
code 31, and the integral one is taken from that line.

========= ========= ========= ============ =========== ===========
Corner    DNL (LSB) INL (LSB) I(31) / I(0) I(0) (uA)   LSB (uA)
========= ========= ========= ============ =========== ===========
tt        0.070     0.122     3.783        14.95       1.342
ss_cold   0.101     0.147     3.781        14.01       1.257
ss_hot    0.070     0.153     3.771        14.29       1.277
ff_cold   0.069     0.095     3.794        15.73       1.418
ff_hot    0.049     0.100     3.787        15.69       1.410
========= ========= ========= ============ =========== ===========

The specification's limit on the DNL is 0.5 LSB at every corner. A row of
the project's own holds every one of 30 fixed-seed mismatch samples of the
extracted DAC to the same limit at tt and ss_cold.

7.1 Gain array layout
---------------------

The gain array, ``gain_dac``, is drawn by ``layout/gain_dac.py`` beside the
code DAC from the same unit fingers. Its 31 gain units and the eight-unit VNG
diode lie in a common-centroid array of three rows with dummy rows above and
below, every weight centred on the array's middle. The steering switches and
inverters stand beside the array as in the code DAC, and the VNG generator
(the reference unit on VNM, the PMOS mirror with its output fingers of 1, 2
and 4 and their switches) lies below it. The leaf measures 5778 um2.

.. image:: plots/gain_dac_layout.png

Its configuration, ``signoff/gain_dac.toml``, gives zero DRC errors and an
LVS match, and its testbench holds three rows at the five corners on the
extracted leaf. The range gate's own testbenches simulate the gain array's
schematic, because its extraction took the whole-circuit testbench from
about 45 to about 80 minutes a corner. The three rows are: the current rises at every gain step, it settles within
0.5% in the 680 ns between the gain decision and CAL_DONE, and it stays under
1 uA at gain 0 (447 nA at ff_hot, the units' own leakage at 85 C).

8. Starved cell layout
======================

The four starved cells, the chain's two and the ring's two, are drawn as one
leaf, ``starved_quad``, by ``layout/starved_quad.py`` from the kit's PCells.
Each cell's starving device is 62.4 um by 0.7 um in eight fingers and its
pull-up switch 36.4 um.
One cell slice is drawn once and placed four times in the order chain 1,
ring A, chain 2, ring B, so every cell has the same wiring. The four ramp
capacitors and the four starving devices lie side by side in one
orientation, and one metal1 VSTARVE line runs along the four starving gates.
The leaf measures 65.2 um by 29.3 um and extracts to 136 devices, one for
each gate finger, and four MIM capacitors.

.. image:: plots/starved_quad_layout.png

Its configuration, ``signoff/starved_quad.toml``, gives zero DRC errors and
an LVS match. Its testbench drives both paths from one falling edge at a
bench bias of 54 uA a cell and compares the ring path's delay with the
chain's. The chain's first cell is re-armed by the trigger (port REARM1), as
the ring's first cell is by PULSE, so both get the same charge from their MID
restore (design note 28). The table below gives the extracted figures
(signoff run of the starved_quad configuration at c21bcc1).

========= ============ =========== ========== ==========================
Corner    chain (ns)   ring (ns)   ratio      ratio, re-arm held low
========= ============ =========== ========== ==========================
tt        2.3718       2.3712      0.99977    0.99976
ss_cold   2.9240       2.9233      0.99977    0.99976
ss_hot    2.5783       2.5778      0.99979    0.99978
ff_cold   2.2789       2.2784      0.99978    0.99979
ff_hot    2.2099       2.2094      0.99979    0.99980
========= ============ =========== ========== ==========================

The row holds the ratio within 0.98 to 1.02 and is met at every corner. The
leaf is instanced once in the core, so chain and ring simulate one extracted
netlist in every deck of ``signoff/rangegate.toml``.

9. Verification
===============

Every row of the specification has a testbench in ``signoff/rangegate.toml``
and runs at the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) in
``signoff run``, with the rows that the specification names at fewer
corners. Every testbench that includes the core simulates the drawn starved
cells and code DAC from their extracted layouts, and every other block from
its schematic with estimated wire loads. The whole-circuit testbench runs
reset, calibration with the logic acting through d_cosim in Icarus, behind
the kit's standard-cell buffers at transistor level, and a sweep of all 32
codes. The drawn blocks have configurations of their own with DRC, LVS and
their own rows (sections 7 and 8). The crossings outside the five corners
are in the crossings document.

The whole-circuit testbench gave the figures below at the five corners
(CI run at 6ac2121, gain array on its schematic). Each calibration is
simulated at trtol = 3 and every trigger at trtol = 1 (design note 44). The
signoff sim at b449cab, all at trtol = 1, gave code 0 from 2.913 to 3.076 ns
and code 31 from 0.938 to 0.985 ns, about one trim step away at four of the
five corners. With the gain array extracted, the signoff sim at bf99326 gave
code 31 at 0.985 ns (ss_cold) and 0.977 ns (ss_hot). The calibrated trim
and gain are chosen by the logic in each run.

========= ============ ============= ============= ============= ==================
Corner    cal cycles   code 0 (ns)   first (ns)    code 31 (ns)  smallest fall (ps)
========= ============ ============= ============= ============= ==================
ss_cold   181.36       2.913         2.915         0.985         12.09
ss_hot    181.36       2.896         2.896         0.974         9.70
tt        181.36       3.046         3.040         0.981         15.34
ff_cold   181.36       3.061         3.054         0.961         18.65
ff_hot    181.36       3.051         3.045         0.931         17.73
========= ============ ============= ============= ============= ==================

Code 0 meets its limits of 2.85 to 3.15 ns and code 31 its limits of 0.90
to 1.10 ns at every corner, and no trigger lost its output edge. The first
trigger comes 78 ns after CAL_DONE. The crossings with calibration acting are
in the crossings document. The testbench runs at reltol = 1e-3.

The logic has a self-checking testbench around the real-number model at
the five corners' parameter sets and at two sets for the extremes of the
mismatch run. It checks that the search ends on the trim that brackets the
target, that CAL_DONE rises on its cycle after RING_EN has fallen, that
DAC_CODE follows CODE_IN afterwards, and the recalibration handshake of
section 4.2, including a second search after a 5% step of the model's
charge. It checks the gain against the thresholds from the gain window's
count, with a case placed on each threshold, and that the clock gate holds
the search's registers still after CAL_DONE while DAC_CODE follows CODE_IN.
The recalibration is also run once on the whole circuit at tt
(section 4.2), with its own rows. A reset test in Icarus fails on any unknown output, with CAL_REQ low
and high through reset. The stock OpenROAD flow routes the logic and times
it at the kit's slow and fast corners with a 5% derate, with RING_CLK
constrained at 1.0 ns, 11% below the fastest ring at code 31 (1.13 ns at
ff_hot). Each edge counter takes its lowest bit from a divide-by-two flip-flop
and clocks its upper eight bits through a clock gate of their own, so the
upper bits see half the ring's rate.

Four planted faults are patches that ``signoff run`` applies to a copy. A
trim DAC segment shorted must fail the trim monotonicity row, a code DAC
weight of 8 units instead of 16 in both schematic and layout must fail the
model's agreement row at every corner, two swapped DAC bits in the layout
must fail LVS in the code DAC's configuration, and a ring counter on the
wrong edge must fail the logic testbench.

The rows not met and the parts not built stand in ``signoff/pending`` with
their best figures. At this build they are the trim DAC's range read at the
VSTARVE diode and the trim range at fast transistors, 85 C and 1.08 V (both
wait for a wider trim law), the model's 1/I^2 term, the gain array's
extraction in the range gate's decks, the spread of the ring overhead E, and
runs not yet made (the gains over the mismatch samples, a trigger train
through calibration). A supply change after calibration is a case that
fails: calibrated at one end of 1.08 to 1.32 V and run at the other, the
delays at codes 0 and 31 leave their limits at slow transistors and -20 C,
so a recalibration is required after a supply change (section 4.2). No
testbench of the project runs that case yet, so it stands in
``signoff/pending`` until one gives its figure.
