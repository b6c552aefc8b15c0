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
16 units, mirrored from one diode into a starving device of 30 um2 in each
cell. A 6-bit trim DAC scales the master current behind every unit. At reset
a successive-approximation search on the trim sets a replica ring oscillator,
built from copies of the input buffer, both cells and the output buffer, to
the period that corresponds to 3.0 ns at code 0. The ring is then stopped and
the chain serves the user's code.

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
CLK_REF     input     50 MHz reference clock for the calibration
RST_N       input     reset, low active, calibration starts at its release
CODE_IN4..0 input     delay code, 0 = 3.0 ns, 31 = 1.0 ns
OUT         output    delayed trigger, drives 60 fF
CAL_DONE    output    high once the calibration has finished
=========== ========= =====================================================

3. Operation
============

3.1 Calibration
---------------

The calibration runs in reference cycles after the release of RST_N.

========= ======= ===========================================================
Phase     Cycles  Action
========= ======= ===========================================================
start     2       ring enabled, trim 100000, code held at 0
settle    8       bias lines settle
window    20      ring edges counted, rising and falling, by two counters
decide    1       the trial bit is kept if the count is at most the target
repeat    6 x 29  one settle, window and decision per trim bit, MSB first
release   6       ring stopped, bias line recovers
done              CAL_DONE set, the delay code follows CODE_IN
========= ======= ===========================================================

CAL_DONE rises 182 reference cycles after reset release. The target count is
235 edges in a 400 ns window.

3.2 Triggering
--------------

The chain may be triggered from 75 ns after the rising edge of CAL_DONE. The
whole-circuit testbench fires its first trigger 73 ns after it. A trigger
must stay low for at least 4.0 ns and high for at least 2.0 ns. A rising
trigger re-arms the chain at once, so a shorter low pulse can lose its output
edge at code 0. A code change must be followed by 250 ns before the next
trigger, as in the testbench's code sweep. The starving bias line's time
constant is about 44 ns at code 0 (DAC development bench, tt, schematic).

4. Characteristics
==================

.. include:: results.rst

The delay against code after calibration and the code-0 delay against trim
are plotted below from the same run (schematic), by ``make datasheet``.

.. image:: plots/delay_vs_code.png

.. image:: plots/trim_sweep.png

The jitter figure is an estimate from .noise of the summed starving current
of the two cells, integrated from 1 kHz to 500 MHz and scaled by the ramp
time over the cell current. ngspice has no periodic noise analysis and its
devices are silent in a transient, so the figure is not a transient jitter.
It is taken at the trim where a search on the chain's own code-0 delay ends,
not after the ring's search.

The supply current is taken at trim 63, the most current any calibration can
select, with code 31, a 20 MHz trigger, the reference clock running into the
clock input buffer with an estimated load for the logic's clock pins, and the
ring off. The logic's own switching current is not simulated.

The mismatch figure is the spread of the calibrated code-0 delay over 30
fixed-seed samples at tt, taken as the chain-to-ring ratio times the target
period, lengthened by a share of one trim step drawn from each sample's
seed.

5. Verification
===============

Every row of the specification has a testbench in ``signoff/rangegate.toml``
and is run at the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) by
``signoff run``. The rows that are not met, and the parts not built yet,
stand in ``signoff/pending`` with their best figure. No block has been drawn,
so every figure comes from the schematic with estimated wire loads between
blocks. The whole circuit runs with the calibration logic acting through
d_cosim in Icarus, behind the kit's standard-cell buffers at transistor
level.

The following were not run: the crossings outside the five corners, any
extracted layout, and the real-number model.
