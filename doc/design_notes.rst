.. ----------------------------------------------------------------
.. design_notes.rst
.. Design failures met while building the range gate
.. ----------------------------------------------------------------

==============================
Range gate: design notes
==============================

Each note gives the failure, its cause, the fix and the run that showed it.
All runs are schematic simulations in ngspice at the corner named, through
``signoff sim`` on a development configuration that lists the same cells as
``signoff/rangegate.toml``.

1. Trim range compressed by the mirrors
=======================================

With the fixed trim branch at 105 fingers (k1 = 0.0095 k0 at the master
current), the starving device saw a trim range of only 1.52, because each
mirror stage between the trim DAC and the cell compresses the ratio through
channel-length modulation. The fixed branch was cut to 92 fingers
(k1 = 0.0109 k0), which gives 1.58 to 1.61 at the starving device over the
five corners. Shown by the DAC bench at tt, then at all five corners.

2. VNM diode of 11 units
========================

With a VNM diode of 10 code-DAC units, trim 25 gave 32.4 uA a cell instead
of 27 uA, because the code units sit at a higher drain voltage than the
diode. The diode is 11 units, so trim 25 gives 27.0 uA at tt and the base
copies the diode 1:1. DAC bench, tt.

3. Trim MSB switch voltage drop
===============================

One narrow switch for the trim MSB cost 0.2 LSB at the 31 to 32 step through
the drop across it. The switch width now follows the bit weight. DAC bench,
tt.

4. Trapezoidal ringing on the bias line
=======================================

Trapezoidal integration left a false 0.6% tail on the load current after a
code step. Every bench runs with Gear integration and reltol = 1e-4.

5. Bias settling after a trim step
==================================

After the trim MSB step (25 to 57) the error of the load current averaged
over a 20-cycle window that follows 8 settle cycles is 0.7 to 1.9% of the
step, about 0.3 to 0.6 of an LSB, against the plan's 0.2% of a step. The VNM
line (about 20 ns) lies in series with VSTARVE (40 to 49 ns). A decision near
a boundary can therefore land one LSB off. Nothing has been changed yet; the
error enters the code-0 row through the top testbench. DAC bench, all five
corners.

6. One restoring inverter is too slow
=====================================

On a ramp of 0.25 to 0.4 V/ns a single restoring inverter has a gain of only
8 to 14 and handed the next stage a 0.5 ns edge. The cell restores with three
inverters, which brought the output buffer's delay from 334 to 128 ps. Chain
bench, tt.

7. History of the switch node
=============================

The node between the starving device and the pull-up switch (MID) shares its
charge onto the ramp at each start, a step of about 0.2 V, and that charge
depended on how long the cell had idled. The ring, re-armed every few ns, and
the chain, triggered after long quiet, then started from different states.
MID is now precharged to VDD whenever the input is high. Chain and ring
benches, tt.

8. Fixed re-arm pulse failed
============================

A fixed re-arm pulse of about 80 ps from three inverters neither toggled the
input buffer copy nor re-armed the first cell, so only the second cell
cycled. The pulse is now set by the output's falling edge and cleared when
the first cell's output has risen again. Ring bench, tt.

9. Ramp node larger than planned
================================

The plan's ramp node of about 30 fF gives far too short a delay at 27 uA: a
3.0 ns chain needs about 54 fF of MIM, about 90 fF on the node in all.
Chain bench, tt.

10. Fixed delay scales more than planned
========================================

The fixed delay of the buffers and restoring stages scales by about 1.7 at
the slow corners and 0.6 at the fast ones, not by the 1.45 and 0.72 of the
plan, and it is 0.40 ns at tt against 0.25 ns. Chain bench, all five
corners.

11. Print step sets the time step
=================================

A print step of 20 ps in a transient forces a maximum time step of 20 ps and
multiplies the cost of a run several times. Every transient uses a print
step of 1 ns. A step of 1 ns with no maximum and reltol = 1e-3 moved the chain
delay by 60 ps, so reltol stays at 1e-4. Ring bench, tt.

12. Reset synchroniser costs a cycle
====================================

A two-flip-flop reset synchroniser releases the sequencer on the second
reference edge, so eight settle cycles for the first bit would end the
calibration at cycle 183. ring_en is taken from the first synchroniser stage,
so the ring runs in the cycle before the sequencer starts, and the
calibration ends at cycle 182. RTL testbench and co-simulation at tt.
