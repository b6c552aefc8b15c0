.. ----------------------------------------------------------------
.. revision.rst
.. Plan of the second build: cell, bias and trim
.. ----------------------------------------------------------------

=========================================
Range gate: plan of the second build
=========================================

1. Starting point
=================

The first build calibrates and gives one output edge per trigger at all five
corners, but code 0 reaches 3.45 ns at ss_cold, code 31 spans 0.85 to
1.29 ns and both ends of the trim range miss. Its schematic runs gave the
figures below at trim 32 (codes 0 and 31).

======= ===================== ============ ================= ================
Corner  ramp 50 ps after IN_B trip         ramp time, cell 1 restoring stages
======= ===================== ============ ================= ================
tt      0.245 and 0.351 V     0.59, 0.63 V 1.292, 0.327 ns   0.125, 0.084 ns
ss_cold 0.125 and 0.202 V     0.57, 0.63 V 1.723, 0.500 ns   0.233, 0.128 ns
ff_hot  0.351 and 0.483 V     0.63, 0.65 V 1.066, 0.237 ns   0.051, 0.055 ns
======= ===================== ============ ================= ================

The step at the start of the ramp comes from the precharge device of the
node between the starving device and the pull-up switch (MID), which is still
on for an inverter delay while the switch opens, and from MID's charge. The
re-arm overhead of the ring E is 0.33 to 0.50 ns, the fixed delay t_f spreads
0.39 ns over the corners, and the mirrors lose 13% of current at ss_cold. A
linear trim spans 1.6 against the 1.8 to 1.95 that the first build needs.

2. Starved cell
===============

The cell keeps its order of devices: the starving PMOS (gate VSTARVE) from
VDD to MID, the pull-up PMOS switch (gate IN) from MID to the ramp node, an
NMOS reset on the ramp (gate IN) and an NMOS re-arm device on the ramp (gate
REARM). The changes are listed below.

1. The MID precharge device and its inverter are removed. While IN is high the
   switch is off and the starving device itself lifts MID to VDD, so no
   device acts on MID while the switch opens. MID then shares a fixed
   fraction of VDD onto the ramp, C_MID VDD / (C_MID + C_RAMP), which scales
   with the supply as the trip point nearly does.
2. The ramp capacitor grows to about 150 fF of MIM (10 um by 10 um), so that
   MIM dominates the ramp node. MID is kept near 30 fF (the starving device's
   drain and overlap, the switch's source), which puts the share near
   0.17 VDD, 0.18 V at 1.08 V and 0.22 V at 1.32 V, a timed swing of 0.39 to
   0.43 V against a trip near 0.57 to 0.65 V.
3. The sensing stage is an inverter skewed towards a low trip, with an
   input capacitance under 20 fF including its Miller share, and keeps a gain
   at the trip at 1.08 V and -20 C that limits the slowdown of the restoring
   stages to 1.5 times typical. Two more inverters restore the edge.
4. Current per cell at code 0 follows from Q = C V: 180 fF over 0.41 V in a
   ramp of (3.0 - 0.25) / 2 = 1.37 ns needs about 54 uA, and code 31 about
   206 uA (B = 11, ratio 42 / 11). The starving device grows to about
   60 um by 0.6 um (36 um2), overdrive at most 0.1 V at code 0.
5. The pull-up switch stays on the ramp side and drops at most 0.1 V at
   code 31, trim 63, ss_cold, about 20 um wide.
6. The VSTARVE diode moves out of the code DAC into a leaf of its own with the
   decoupling, at a quarter of the starving device's width (at least 10 pF
   kept on VSTARVE). The diode then carries about 52 uA at code 31, and the
   code DAC keeps its unit size and base of 11 units.

3. Replica ring
===============

The ring keeps copies of the input buffer, both cells and the output buffer,
and re-arms both cells at once from the second cell's falling output. E falls
to about 0.2 ns at tt with a spread under 0.12 ns over the corners through a
one-shot of two gates rather than three, a re-arm device that empties the
ramp's 180 fF within 0.1 ns (about 3 um at 0.13 um), and a RING_CLK tap
through a minimum inverter pair that loads the first cell's output as the
chain's matching dummy does. The four starved cells (chain two, ring two)
become one leaf with the ports of both paths, so that they can be drawn
interleaved and extracted as one netlist.

4. Bias and trim law
====================

The mirrors between IREF and the starving device fall from four to three,
and each mirror's output drain sits near its diode's voltage. The trim law
changes from a linear sum to a ratio: the bias input diode holds B_T - t unit
fingers and its output A_T + t, both switched by the six trim bits with the
same binary weights, so

    I(t) = I_REF (A_T + t) / (B_T - t).

Each step multiplies the current by about 1 + 1 / (A_T + t) + 1 / (B_T - t),
which is nearly constant. With A_T = 160 and B_T = 280 the range I(63) / I(0)
is 1.80 and the step lies between 0.91% (middle) and 0.98% (trim 0) of
current, or about 0.82 to 0.88% of delay with the fixed delay near 10% of the
code-0 delay. The law is monotonic by construction, because each trim bit
adds fingers to the output and removes the same number from the input.
Typical lands near the middle of the range. As built, the law uses
A_T = 188 and B_T = 252 with an input copy of 2.8 IREF (design note 20),
because 160 and 280 give a first step of 0.986% of current.

5. Calibration
==============

The sequence of the first build stays: 2 start cycles, 6 bits of 8 settle
cycles, a 20-cycle window and one decision, 6 release cycles, 182 cycles in
all. One count is 3.1 / (2 x 400) = 0.39% of the period, and the smallest
trim step of the period is near 0.78%, a count resolution near 2. The
VSTARVE line settles through the diode's gm with at least 10 pF kept. The
diode carries 13.5 uA at code 0 with a gm near 0.2 mS, a time constant near
50 ns, and the error averaged over the window after the MSB step must stay
under 0.2 LSB. Where it does not, the diode's gm is raised by a larger share
of the starving current, within the supply budget. The target count is set
again from the new ring periods. ring_clk is constrained at the fastest ring
period that the search can reach (trim 63 at ff_cold) with 20% margin.

6. Supply budget
================

At typical, code 31, a 20 MHz trigger, the reference clock running and the
ring off: the VSTARVE diode and the code DAC 52 uA, the trim and bias
mirrors about 30 uA, IREF 10 uA, the ramps 2 x 180 fF x 1.2 V x 20 MHz =
9 uA, switching and crowbar current about 15 uA and the logic about 10 uA,
or about 126 uA against the limit of 250 uA and an aim of 200 uA.

7. Changes after review
=======================

A review of this plan by hand calculation (R21 to R28 in the design review)
changed it as follows before any of it was built.

1. The share of MID ends when MID falls to the pull-up switch's threshold,
   so the step is C_MID (VDD - Vt_sw) / C_RAMP and moves with the corner. A
   first schematic run of the cell without the precharge and with 150 fF of
   MIM gave a step of 0.02 V (ss_cold), 0.05 V (tt) and 0.08 V (ff_hot) at
   code 0, so the timed swing stays within 0.535 to 0.542 V (cell bench).
   Typical is placed near trim 27 so that the range keeps about 10% of
   margin at both ends.
2. The switch is sized from its source-gate voltage with body effect at
   code 31, trim 63, ss_cold, and the starving device keeps at least 0.1 V
   of Vsd above Vdsat at the trip there.
3. Each ramp start moves the starving device out of triode and kicks
   VSTARVE by a charge near 34 fC, about 5% of current at a 50 ns line time
   constant. The chain, triggered after quiet, and the free-running ring see
   different kicks. Each cell gets a compensating MOS capacitor on VSTARVE
   driven from the complement of IN, sized so that the residual kick stays
   under 0.5 mV, and the kick is measured as the difference between an
   isolated trigger and a trigger in a 20 MHz train.
4. The VSTARVE diode is half the starving device's width (not a quarter), so
   the line's time constant near 34 ns keeps the settling error after the
   MSB step under 0.02 LSB. The supply budget becomes about 178 uA.
5. The top three trim bits are thermometer-coded (seven segments), so the
   step at trims 15 to 16, 31 to 32 and 47 to 48 swaps at most 15 units and
   stays under 1% of delay at 3 sigma with a unit sigma near 2%.
6. E is aimed near 0.15 ns. The target count is taken at the mean of the
   slow and fast ring periods, offset by half a trim step so that the search
   rounds to the nearest trim.
7. The sensing stage is split to about 0.7 um2 of NMOS and 0.4 um2 of PMOS
   gate within the 20 fF limit, a trip sigma near 2.9 mV, so that the
   chain-to-ring ratio sigma stays near 0.9% with the trim step entering as
   a quantization share (0.85% / sqrt 12).
8. ring_clk is constrained from the fastest ring at trim 63, which is ff_hot.

8. Changes made while building
==============================

The cell and the ring took three changes that the reviewed plan did not hold.
They were built before any review and are reviewed afterwards.

1. Each cell has a trip flag, FIRE, a minimum inverter (1 um NMOS, 2 um PMOS)
   from its sensing node. The ring's one-shot is two NAND gates, PULSE =
   (FIRE of the second cell and FIRE of the first cell) or not RING_EN, so
   the pulse starts when the second cell trips and ends when the first
   cell's ramp has been emptied. The chain's cells carry copies of the
   one-shot's input gates on their flags, so both paths see the same loads.
2. The ring's first cell is re-armed by PULSE through an 8 um NMOS on its
   ramp and a PMOS (8 um) that restores its MID to VDD, driven by a small
   inverter from REARM. In the chain and in the ring's second cell REARM is
   tied low, so both devices stay off there. The restore turns off as PULSE
   falls, just as the switch of that cell opens.
3. The VNM diode holds 12 code DAC units rather than 11, so each unit carries
   a twelfth of the master current and typical lands near the middle of the
   trim range. The starving device is 48 um by 0.7 um, the switch 28 um, the
   ramp MIM 67 fF, and the sensing inverter 3 um NMOS and 5.4 um PMOS.

9. Re-arm of the chain and target count
=======================================

The drawn leaf showed the ring path 2.4 to 3.1% faster than the chain path at
the same bias, because the MID restore of the ring's first cell leaves its
turn-off charge on MID at every ramp start and the chain's first cell has no
restore. The plan for the third build changes two things.

1. The chain's first cell is re-armed by the trigger. Its REARM input leaves
   the drawn leaf as a port, REARM1, which the core ties to TRIG, the input
   of the chain's input buffer. In the ring PULSE drives both the input
   buffer copy and REARM of the first cell, so both first cells see the same
   sequence: the re-arm NMOS turns off and the MID restore turns off as the
   driving edge falls, and the buffer opens the switch one buffer delay
   later. TRIG comes from a 50 ohm source with 50 ps edges and gains the
   gates of the REARM inverter (1 um NMOS, 1 um PMOS) and the 8 um re-arm
   NMOS, about 30 fF with overlap. While TRIG is high the restore holds MID at VDD and
   the re-arm NMOS holds the ramp empty alongside the reset device.
2. The chain at a given trim is then about 2.4% faster, so the overhead E
   of the ring over the chain grows to about 0.39 ns at ss_cold, 0.26 ns at
   tt and 0.22 ns at ff_hot (trim 32). The calibration's target count drops
   from 250 to 242 edges in the 400 ns window, so that the search stops at
   ring periods of 3.29 ns or more and code 0 lands near 2.90 ns at ss_cold
   and 3.07 ns at ff_hot, plus up to one trim step of rounding. The sequence
   of the search is unchanged.

=========================================
Range gate: plan of the fourth build
=========================================

10. Starting point
==================

The third build meets every locked row at the five corners on the extracted
starved cells and code DAC except code 31 at the slow corners, 1.203 ns at
ss_cold and 1.192 ns at ss_hot against 0.90 to 1.10 ns (CI run at 198d570).
Code 31 is 1.065 ns at tt, 0.978 ns at ff_cold and 0.953 ns at ff_hot. After
calibration code 31 is F31 + (3.0 ns - F0) / R, where F is the part that does
not scale with the starving current and R the ramp ratio of codes 0 and 31.
With R near 4 the fixed part may vary by at most about 1.4 over the corners,
while static gates on sg13_lv vary by 1.95, so sizing the fixed stages alone
cannot close the row. Twelve extra units switched in at codes 16 and up took
code 31 at ss_cold from 1.220 to 1.074 ns with code 0 unchanged.

The fourth build therefore scales the switched part of the starving current
by a gain G that calibration sets from a measure of gate speed.

11. Gain of the switched whole
==============================

1. A gain array is added beside the code DAC: 31 more units of the code
   DAC's own size (2 um by 4 um), in the same binary weights 1, 2, 4, 8 and
   16, steered by the same code bits into VSTARVE or VDD. Its gate line VNG
   is not VNM. VNG comes from a one-unit NMOS diode fed with g/8 of one
   unit's current, g = 0 to 5 from the 3-bit gain code GAIN[2:0], through a
   one-unit NMOS reference on VNM, a PMOS mirror diode of eight fingers and
   PMOS output fingers of 1, 2 and 4, each with a series switch that is open
   while its gain bit is low. At g = 0 an NMOS pulls VNG to VSS, so gain
   current that is off is cut at its gates and never steered into VDD.
2. Weight i then carries 2^i Iu (1 + g/8) at every gain, so every weight
   keeps its binary ratio and monotonicity holds by construction. The base
   of 11 units stays on VNM and carries no gain, so code 0 and the search
   do not depend on G. G runs from 1 to 13/8 in steps of 1/8.
3. A gain unit runs at g/8 of a main unit's current, at most 5/8, so its
   saturation voltage stays below that of the main units and the code DAC's
   headroom row is set by VSTARVE alone. A stepped mirror of the 31 main
   units' gate line was not taken, because at G = 13/8 it raises their
   current density by 1.63 and their Vdsat by about 40 mV, which takes the
   DAC margin at ss_cold, code 31, trim 63 from 90 mV to under 50 mV.
4. Sensitivity: one step adds 31/8 = 3.9 units to the 42 of code 31, 9.2%
   of the code-31 current, so the code-31 ramp shortens by about 8.5%,
   about 50 to 60 ps of code 31.
5. The gain array is a leaf of its own, gain_dac, on the schematic with
   estimated wire loads (VNG 10 fF, its VSTARVE connection within the 40 fF
   of that line). Its drawing beside the code DAC's array is later work and
   stays listed until then.
6. Unit current Iu is a twelfth of the trim DAC's output,
   28 uA (188 + t)/(252 - t) / 12, or 1.76 uA at trim 1, 2.04 uA at
   trim 17, 2.96 uA at trim 58 and 3.10 uA at trim 63. The gain array and
   its generator draw Iu (1 + g/8) + 31 Iu g/8 at code 31, 10 uA at tt and
   g = 1, and 22.7 uA at trim 63 and g = 5.
7. VNG carries the gates of 31 units, about 1.7 pF. At g = 1 its diode runs
   at 0.26 uA, a time constant near 200 ns, at g = 5 near 60 ns. VNG is set
   once per calibration, 700 ns before CAL_DONE, so about 3.5 time constants
   pass before the first use, and the residual error at code 31 is about
   0.3% of its current.

12. Measure of gate speed
=========================

Two measures were weighed.

1. A window of the replica ring at code 31, gain 1. The ring's period P31
   runs from 1.13 ns (ff_hot) to 1.57 ns (ss_cold) and tracks code 31 over
   the corners as code31 = 0.954 ns + 0.597 (P31 - 1.126 ns) at gain 1. It
   holds the ramp at code 31, the sensing lag and every fixed stage, so it
   follows the MIM corner, supply and temperature together. It costs cycles.
2. A ring of at least four static copies of the fixed path, counted in one
   search window at no cost in cycles. It measures F alone and not the
   sensing lag (69 ps of the 262 ps between ss_cold and ff_hot at code 31)
   or the ramp ratio R (3.9 to 4.35 over the corners), needs a new block and
   a third counter pair at a period near 1.9 ns, and adds a free-running ring
   to 0.4 us of the calibration's simulation.

The first is taken. The window is placed after bit 1's decision and before
bit 0's settle, so that bit 0's eight settle cycles bring VSTARVE back from
code 31 (about 1.4% left at the window's start, about 0.15 of a trim step
averaged over the window). The trim then lies within one step of its final
value, 0.9% of current.

13. Calibration sequence
========================

The gain phase holds DAC_CODE at 31 and GAIN at 0 for one settle cycle and a
6-cycle window (both edge counters, as in the search), with no decision cycle
of its own: the gain is decided at the end of bit 0's first settle cycle,
when the counters have stopped. The line's time constant at code 31 is near
12 ns, so the error averaged over the window after one settle cycle is about
1.5% of current, a systematic offset taken into the thresholds.

To keep the reset calibration at 182 cycles and the recalibration at 191,
the settle phases shrink where the trim step is small. The settle error
measured after 8 cycles is 0.065 LSB for a 16-code step (trim_settle_lsb,
ss_hot), and each cycle less multiplies it by about exp(20 ns / 40 ns) = 1.65.

===== ============== ====== ====== ======== ======
Phase step before it settle window decision cycles
===== ============== ====== ====== ======== ======
bit 5 reset or START 8      20     1        29
bit 4 16 codes       7      20     1        28
bit 3 8 codes        6      20     1        27
bit 2 4 codes        6      20     1        27
bit 1 2 codes        6      20     1        27
gain  code 0 to 31   1      6      0        7
bit 0 code 31 to 0   8      20     1        29
===== ============== ====== ====== ======== ======

The phases sum to 174 cycles as before, so the reset calibration stays at
182 cycles and the recalibration at about 191 (limits 200 and 192). The
estimated settle errors are 0.11 LSB for bit 4 (16 codes, 7 cycles) and
0.09 LSB for bit 3 (8 codes, 6 cycles), against 0.2 LSB.

The gain code g is the number of thresholds that the window's count N31
(both edges, 120 ns) lies at or below. Centring code 31 on 1.0 ns with steps
of 58 ps gives P31 thresholds of 1.252, 1.349, 1.446, 1.543 and 1.640 ns, or
N31 = 240 / P31 of 192, 178, 166, 156 and 146 counts. One count is 0.5 to
0.65% of P31, about 5 ps of code 31. With these, ss_cold (P31 near 1.57 ns)
takes g = 4 and code 31 near 0.99 ns, tt (near 1.31 ns) g = 1 and 1.01 ns,
and ff_hot g = 0 and 0.95 ns. The thresholds are set again from the ring's
measured P31 at the five corners once the gain array is in place.

GAIN is reset to 0 by RST_N and by a recalibration request, and holds its
value from the decision on. The datasheet gives the code-settling time at the
smallest and the largest gain.

14. Headroom at the largest gain
================================

At g = 5, code 31, trim 63 the VSTARVE diode carries 11 + 31 x 13/8 = 61.4
units against 42, 1.46 times the current. Twelve extra units (1.29 times) took
the starving device's margin at ss_cold from 46.1 to -3.2 mV. The starving
device (48 um to 56 um), its pull-up switch (28 um to 32 um) and the VSTARVE
diode (26.2 um to 30.6 um, ratio 1.83 kept) grow by about 15%, so the
starving device's Vdsat rises by sqrt(1.46 / 1.167) = 1.12 instead of 1.21.
The headroom testbench runs at g = 5, and the headroom rows keep their
limits. The ratio of the starving device to the diode is kept, so the
currents at each trim and the trim range stay near their present values.

15. Wire loads between blocks
=============================

PULSE, A_FIRE and B_FIRE run from the drawn quad to the schematic one-shot
and get 5 fF each, like the other nets between blocks. The ring slows by
about 60 ps at the slow corners, and the target count is set again from the
ring's period at the five corners so that code 0 is centred.

16. Clock of the search
=======================

After CAL_DONE the search's registers (state, trim, counters, gain) are
clocked through a latch-based clock gate, enabled while the calibration
runs and for one cycle at a request. Only the reset and request
synchronisers, DONE's age counter and the DAC_CODE register stay on the free
running CLK_REF, so that a code change and a request are taken as before.

17. Changes after review
========================

A review of sections 10 to 16 by hand calculation (G1 to G7 in the design
review) changed the plan as follows before any of it was built.

1. VNG is fed with g Iu into a diode of eight units, so the ratio stays g/8
   while the diode's gm and the line's slew current grow eightfold. A PMOS
   mirror diode of one finger takes Iu from a one-unit NMOS reference on VNM
   and its output fingers of 1, 2 and 4 carry g Iu through series switches.
   At g = 0 no current flows into the VNG diode and no device pulls VNG,
   so the line never has to climb from VSS. The slew and settling from the
   decision to CAL_DONE (34 cycles, 680 ns) are shown by a transient
   testbench of the gain array at five corners.
2. The supply row is taken in the state that calibration leaves at typical:
   the trim and gain that the whole-circuit testbench selects at tt, with
   the logic's cells that stay on the free-running clock. The gain array
   and its generator draw Iu (1 + g) + 31 Iu g/8 at code 31, 12 uA at tt
   and g = 1, and 79 uA at trim 63 and g = 5.
3. The starving device, its pull-up switch and the VSTARVE diode grow by
   1.30 (62.4, 36.4 and 34.1 um), so the current density at g = 5, trim 63
   is 1.12 of today's and the starving device keeps about 24 mV of margin.
4. The thresholds follow the current ratio, code31(g) = F31 + r 42 / (42 +
   3.875 g) with r near 0.65 ns, not a constant step. Centred on 1.0 ns they
   are near P31 = 1.242, 1.319, 1.390, 1.455 and 1.516 ns (N31 = 193, 182,
   173, 165 and 158), and the slow corners take g = 5. They are set from
   the ring's P31 measured at the five corners once the cells are resized.
5. The clock gate's enable includes the synchronised reset, and every gated
   register resets asynchronously.
6. The gain array is drawn in this build, as a leaf of its own beside the
   code DAC, with DRC, LVS and a row of its own, and is simulated from its
   extracted layout.
