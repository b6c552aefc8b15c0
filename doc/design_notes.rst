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
``signoff/rangegate.toml``. The DAC bench, the chain bench and the block ring
bench were development testbenches in which a bench current source into a
PMOS diode stood in for the code DAC where the bias blocks were not in use.
They are not kept in the repository, so their figures cannot be rerun from
it. The ring bench with the real bias path, the trim bench and the headroom
bench are those of ``signoff/rangegate.toml``.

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

In the first cut the fixed delay of the buffers and restoring stages was
0.40 ns at tt against 0.25 ns, and it scaled by about 1.7 at the slow corners
and 0.6 at the fast ones, not by the 1.45 and 0.72 of the plan. The second
cut widened the sensing inverter to 8 um / 8 um, skewed the next two
restoring stages for the falling edge and sped up both buffers, which brought
t_f to 0.245 ns at tt. Its spread from ss_cold (0.495 ns) to ff_hot
(0.104 ns) is still 0.39 ns, against about 0.27 ns that code 31 can bear.
Two causes remain. At ss_cold the thresholds add up to nearly the whole
1.08 V, so the sensing inverter's gm at its trip point is a quarter of its
value at tt. At each start, code 31 also puts more charge onto the ramp than
code 0, from the starving device leaving triode and from the MID precharge
that is still on as IN falls, and the fast corners show more of it. Chain
bench with a bench diode, all five corners, before and after.

11. Print step sets the time step
=================================

A print step of 20 ps in a transient forces a maximum time step of 20 ps and
multiplies the cost of a run several times. Every transient uses a print
step of 1 ns. A step of 1 ns with no maximum and reltol = 1e-3 moved the chain
delay by 60 ps, so the testbenches keep reltol = 1e-4, except the
whole-circuit testbench. It runs at reltol = 1e-3 with a 50 ps step limit,
which moved the chain delay by -13 ps (-0.45%) and the ring period alike,
and halves the cost of its 3.6 us of running ring. Ring bench, tt, with the
first cut of the timing path.

12. Reset synchroniser costs a cycle
====================================

A two-flip-flop reset synchroniser releases the sequencer on the second
reference edge, so eight settle cycles for the first bit would end the
calibration at cycle 183. ring_en is taken from the first synchroniser stage,
so the ring runs in the cycle before the sequencer starts, and the
calibration ends at cycle 182. RTL testbench and co-simulation at tt.

13. Re-arm from the second cell
===============================

The first cut fired the ring's one-shot from the output buffer copy, which
put the buffer's delay inside the re-arm overhead E (0.42 ns at tt). The
one-shot now fires on the second cell's falling output, the output buffer
copy stays on that node as its load with 60 fF of MIM, and the chain carries
a matching dummy load on DLY. E fell to 0.37 ns at tt, still above the
plan's 0.15 ns, because the re-arm path holds about 0.29 ns of gates and the
first cell runs 0.1 to 0.16 ns slower in the ring, where MID starts lower
after the short pulse. Ring bench with the real bias path, all five corners.

14. MID precharge strength
==========================

An 8 um precharge device on MID let the ramp jump 0.46 V in 100 ps at the
start of a pass, because the device is still on as IN falls, and the ring
period fell to 1.98 ns. The precharge is now a 4 um device behind a
2 um / 2 um inverter, a compromise between the start-up charge and the
recovery of MID within the ring's short re-arm pulse. Ring bench, tt.

15. Pull-up switch width
========================

The 8 um pull-up switch dropped 144 mV at ss_cold, code 31 and trim 63,
against 100 mV. It is now 20 um (four fingers), which drops 83 mV there.
Headroom bench, ss_cold.

16. Unit instances of the DACs
==============================

The code DAC first held each of its 53 units as an instance of its own. Every
PSP device costs about 6 us of load time at each Newton iteration, and the
whole circuit's testbench is dominated by the 3.6 us of running ring, so
each weight is now one instance of its unit fingers. The kit scales the
threshold mismatch of an instance with its whole area, so a weight of n
unit fingers draws the same spread as n units in parallel; only the spread
inside a weight, which a common-centroid layout averages, is lost.

17. One extracted device a finger
=================================

Magic extracts every gate finger as a device of its own, however the fingers
are grouped into PCells, so splitting a weight into multi-finger pieces saves
no simulation time once the layout is put back. The drawn code DAC gives 106
devices: 42 unit fingers, 43 tied-off dummy fingers, 11 switches and 10
inverter devices, against 27 instances in its schematic. The switches, which
the schematic held as 0.5 um fingers (73 fingers in all), were made one finger
each before drawing, which kept them at 11. The ring bench at tt took 348 s
with the extracted DAC and 243 s with its schematic, both run at the same
time on an otherwise quiet machine, and gave the same period (3.2609 ns).
The dummy ring is the largest share that could still be cut, for example by
drawing the top and bottom dummy rows with long gates. Ring bench, tt.

18. Ramp start without the MID precharge
========================================

The first build's ramp stepped by 0.12 to 0.35 V at code 0 and 0.20 to
0.48 V at code 31 within 50 ps of IN_B falling, because the MID precharge was
still on while the switch opened and MID then shared its charge onto the ramp
(cell bench at trim 32, all five corners, before any change). The precharge
and its inverter were removed, so the starving device alone lifts MID to VDD
while the switch is off. With 150 fF of MIM the step fell to 0.02 to 0.08 V
at code 0 (cell bench, scratch copy, tt, ss_cold and ff_hot). In the cell as
built, with 67 fF of MIM and a 28 um switch, the step is 0.03 V (ss_cold),
0.10 V (tt) and 0.17 V (ff_hot) at code 0, and 0.13 to 0.34 V at code 31,
because the share still ends at the switch's threshold (cell bench at trim
25, schematic, at 8b4b725). The timed swing at code 31 therefore still moves
from 0.40 V (ff_hot) to 0.60 V (ss_cold), and the ramp-time ratio of codes 0
and 31 is 3.22 (ss_cold) to 3.87 (ff_hot) against 3.82.

19. Bias line kick
==================

The kick testbench compares an isolated trigger with the seventh trigger of
a 20 MHz train at code 0 and trim 25. The two delays differ by -0.113% at tt
and -0.049% at ss_cold, and the bias line sits about 0.1 mV higher in the
train, far under the 5% that the hand estimate of the plan's review gave,
because the line is held by the diode at half the starving device and about
10 pF. At the four crossings the difference is 0.02 to 0.14%. No
compensating capacitor was added (kick bench, schematic, at 7a4f1dc).

20. Bias path and ratio trim
============================

On the first build's bias path the master current moved by -5.9% (ss_cold)
and +5.1% (ff_hot) at trim 27, and the VSTARVE diode current by -10.9% and
+9.2%, because the NMOS trim units ran with their drains 0.2 to 0.4 V above
VNT. The bias mirror is now a cascoded diode, the trim DAC an NMOS copy of
2.8 IREF cascoded from the IREF pin and a PMOS ratio mirror whose diode takes
252 - t unit fingers and whose output takes 188 + t, with cascodes on both
sides. The master current now moves by -0.9 to +1.1% over the corners. The
plan's 160 and 280 gave a first step of 0.986% of current, over the row of
0.95%, so the law uses 188 and 252 (range 1.772 to 1.775). A cascode bias
diode of 2 um by 2 um left the unit drains 10 to 70 mV under VDD and
collapsed the range to 1.04 to 1.43. A 0.5 um by 1.3 um diode compressed the
top of the range under 1.75. The diode is 0.5 um by 3 um. With 0.4 um by 3 um
units, 9 mismatch samples gave a worst step of 1.078%, so the units are
0.5 um by 4 um (trim_dac bench, tt, ss_cold and ff_hot, schematic).

21. Placement of typical in the trim range
==========================================

With the VNM diode at 11 code DAC units the chain was about 15% fast at
trim 32: at the target period of 3.19 ns, tt calibrates near trim 14, ss_cold
near trim 48 and ff_hot below trim 0, so trim_range_slow would miss at ff_hot
(ring bench at trim 32, five corners, schematic, at 7dedd2d). The supply at
trim 63 and code 31 was 253 uA against 250 uA (supply bench, tt, same
commit). The VNM diode is now 12 units, so each code DAC unit carries a
twelfth of the master current and the supply falls with the starving
current, to 241.7 uA (supply bench, tt, schematic, at 6535c9c). The trim
bench of the CI run at f9c98cf places the target period (3.19 ns) near trim
19 at tt and near trim 62 at ss_cold, so typical still lies low in the range
(see R30).

22. Ring overhead with trip flags
=================================

Firing the ring's one-shot from the second cell's output left the restoring
stages inside the re-arm overhead E. The one-shot now fires on the cells' trip
flags, a small inverter from each cell's SENSE node (FIRE), and the first cell
is re-armed by an 8 um NMOS on its ramp with its MID restored by a PMOS on the
same pulse. E fell to 0.168 ns at tt but spreads from 0.077 ns (ff_hot) to
0.311 ns (ss_cold), about twice the aim of 0.12 ns, because the one-shot and
the re-arm are gate delays that scale with the corner (ring bench at trim 32,
five corners, schematic, at 7dedd2d).

23. MID restore in the ring's first cell
========================================

In the drawn four-cell leaf the ring path runs 2.4 to 3.1% faster than the
chain path from the same input edge at tt, ff_cold and ff_hot (path_ratio
0.976, 0.971 and 0.969 against 0.98 to 1.02). With PULSE held low the two
paths agree to 0.9998 at every corner, so the layout and the loads match.
When PULSE falls, the MID restore PMOS of the ring's first cell turns off and
puts its channel and overlap charge onto MID, which that cell's next ramp
then shares. The chain's cells have REARM tied low and get no such charge
(starved_quad bench, five corners, extracted, at 6665f7d). The cause is in the
cell, which was frozen for the drawing, and the row stands in
``signoff/pending``.

24. Device probes in an extracted block
=======================================

Once the code DAC was simulated from its extracted layout the headroom
testbench stopped, because its devices are renumbered and
``@n.xdut.xcode.xub`` no longer exists. Each code DAC weight is now judged on
a one-finger copy of its unit whose gate sits on VNM and whose drain is held
at the weight's tail voltage (headroom bench, ss_cold, at 7dedd2d).

25. Length of the starving device
=================================

At L = 1 um the channel charge that the starving device releases as MID
leaves VDD grows with the overdrive, so it grows with the code and at the
fast corners, and the ramp-time ratio of codes 0 and 31 ran from 3.42
(ss_cold) to 4.18 (ff_hot). At L = 0.4 to 0.5 um channel-length modulation
pulled the code-31 current down and the ratio at tt fell to 3.35 to 3.47.
The starving device is 48 um by 0.7 um (33.6 um2), between the two (cell
bench, scratch copy, tt, ss_cold and ff_hot).

26. Sensing lag at code 31
==========================

Up to 0.55 V the ramps alone keep a ratio of 3.84 (tt) and 3.69 (ss_cold),
but the sensing inverter adds about 40 to 50 ps of lag at code 31, which
costs about 12% of the ratio, so the ratio is 3.27 at ss_cold and 3.57 at tt
(cell bench at trim 25, schematic, at 7a4f1dc). Five sizings of the sensing
and restoring stages, positive feedback onto SENSE and a 2 um by 2 um MIM
from SHARP to RAMP were tried, and none helped. A plain chain of kit
inverters is already 1.61 times slower at ss_cold than at tt, so static
restoring stages cannot reach the aim of 1.5 as they stand. The restoring
ratio is 1.66 at code 0 and 1.50 at code 31. Not fixed.

27. Operating point at ss_cold
==============================

After the input buffer was resized and the chain's dummy loads were made
copies of the one-shot's inputs, the operating point at ss_cold gave NaN in
the direct Newton iteration, and gmin and source stepping failed. A nodeset
on IREF, more iterations and more gmin steps did not help. Every deck now
runs with ``noopiter srcsteps=200`` in the configuration's spice options,
and the chain's dummies are plain inverter inputs (cell and ring benches,
ss_cold).

28. Re-arm of the chain's first cell
====================================

The chain's first cell now gets the same MID restore charge as the ring's
first cell (design note 23). Its REARM input is brought out of the drawn leaf
as the last port, REARM1, which the core ties to the trigger at the chain's
input buffer. The trigger is high while idle and falls to start the chain, as
PULSE does in the ring. The REARM1 pin is drawn on the metal3 stub and edge
label that PULSE uses in the ring slice, so both first cells see the same
wire. The extracted REARM1 net carries 1.7 fF and PULSE 1.9 fF. The other two
cells keep REARM tied low. The chain path is now about 2.4% faster at tt,
and the ring path is unchanged.

In the testbench REARM1 and PULSE come from sources of their own, through
50 ohm and with the trigger's edge, so that the second run can hold both low.
The table below gives the extracted figures at the five corners (signoff run
of the starved_quad configuration at c21bcc1). DRC gives zero errors and LVS
matches.

========= ============ =========== ========== ======================
Corner    chain (ns)   ring (ns)   ratio      ratio, re-arm held low
========= ============ =========== ========== ======================
tt        2.3718       2.3712      0.99977    0.99976
ss_cold   2.9240       2.9233      0.99977    0.99976
ss_hot    2.5783       2.5778      0.99979    0.99978
ff_cold   2.2789       2.2784      0.99978    0.99979
ff_hot    2.2099       2.2094      0.99979    0.99980
========= ============ =========== ========== ======================

The same testbench was run once at the four crossings, which are listed in
the next table (signoff sim, extracted, at c21bcc1).

================================ ============ ========== ======================
Crossing                         chain (ns)   ratio      ratio, re-arm held low
================================ ============ ========== ======================
ss, wcs, 1.32 V, -20 C           2.7668       0.99974    0.99972
ff, bcs, 1.08 V, 85 C            1.9925       0.99982    0.99981
ss, bcs, 1.08 V, -20 C           2.6170       0.99973    0.99972
ff, wcs, 1.32 V, 85 C            2.5250       0.99981    0.99982
================================ ============ ========== ======================

Inner nets of the extracted leaf can be probed by their schematic names, for
example ``v(xdut.xcell1.ramp)`` and ``v(xdut.xcell1.sense)``. At tt both first
cells start their ramps from a MID of 0.569 V and their SENSE nodes fall at
the same instant to within 0.1 ps (scratch testbench, tt, at c21bcc1).

29. Target count with both first cells re-armed
===============================================

Once the chain's first cell got the MID restore charge (design note 28), the
chain at a given trim ran about 2.4% faster while the ring stayed as it was,
so the ring overhead E grew at every corner. With the drawn leaf in the core,
the ring testbench at trim 32 gives E of 0.391 ns at ss_cold, 0.262 ns at tt
and 0.217 ns at ff_hot (signoff sim, extracted code DAC and starved cells, at
5efa7ca). The old target count of 250 leaves the ring at 3.19 ns or more, so
code 0 would settle near 2.83 ns at ss_cold, under its lower limit of 2.85 ns.

The target count is now 242, which stops the search at ring periods of
3.29 ns or more and centres code 0 between the slow and fast corners' E. The
expected code-0 delays are about 2.90 ns at ss_cold and 3.07 ns at ff_hot,
before the rounding of the search, which adds up to one trim step. The
logic testbench and the reset test pass with the new count (make logic), and
the routed flow gives a setup slack of 0.175 ns, a hold slack of 0.132 ns and
no violation (make logic-flow, both at 94849fe).

In the CI run at 0d08236 (clean clone, extracted starved cells and code DAC)
code 0 came out at 2.935 ns at ss_cold, 2.921 ns at ss_hot, 3.051 ns at tt
and 2.859 ns at ff_hot. The ff_hot figure is low because the search ran out
of trim there (design note 32). The run did not finish at ff_cold.

30. Step limit in the whole-circuit testbench
=============================================

Without the 50 ps step limit the whole-circuit testbench stopped on a time
step too small, at ss_cold at 0.79 us (node VPC of the trim DAC, during the
search) and at ff_hot at 3.16 us (signoff sim at 94849fe with the limit
removed). The limit stays. The cost was cut instead by a shorter code
sweep. Each code now settles for 150 ns instead of 250 ns, which is about
3.4 time constants of the starving bias line. The deck runs to 10.24 us
instead of 14.4 us.

31. Probes inside the drawn starved cells
=========================================

Once the four starved cells were simulated from their extracted layout, the
cell and headroom testbenches stopped, because ``xdut.xquad.xcell1.ramp`` no
longer existed. The extracted leaf carries flat net names, and signoff maps
schematic names only for a block directly under the deck's device under
test. The probes now use the extracted names (``xdut.xquad.xcell1_ramp``
and ``xdut.xquad.xcell1_sense``). The cell, headroom and jitter testbenches
ran at tt with them (signoff sim at 4c2cd12), and headroom at ss_cold as
well.

32. Trim range after the chain's re-arm
=======================================

With the chain re-armed (design note 28) and the cells extracted, the chain
runs faster at every trim. The trim testbench of the CI run at 0d08236 gave
code-0 delays at trim 0 of 2.862 ns at ff_hot and 2.943 ns at ff_cold,
under the 3.0 ns of the trim_range_slow row, while trim 63 at ss_cold gave
2.691 ns. The ring at trim 0 at ff_hot ran near 3.08 ns, under the target
of 3.29 ns, so the search ended at trim 0 and code 0 landed at 2.859 ns.

The fix lowers the cell current at every trim by widening the VSTARVE
diode from 24 um to 26.2 um, so the starving device carries 1.83 times the
diode current instead of 2. Scaling the ramp part of the delay from the
same run gives about 3.09 ns at trim 0 at ff_hot and 2.88 ns at trim 63 at
ss_cold, so the ring brackets the target at both ends. These are estimates
from the scaling. The CI run after this change measures them. The quad
testbench's bias rises to 29.2 uA to keep about 54 uA a cell.

The trim testbench of the CI run at c443a1b (which did not finish, design
note 33) then gave 3.093 ns at trim 0 at ff_hot and 3.175 ns at ff_cold, and
2.867 ns at trim 63 at ss_cold, so the range rows are met at both ends. In
the whole-circuit testbench at 96eb5b3 (signoff sim, extracted cells) code 0
came to 3.072 ns at ff_hot, below the trim-0 delay, so the search no longer
ends at trim 0, and code 31 rose from 0.899 ns to 0.953 ns there.

33. Time of the sign-off run
============================

The CI run at c443a1b did not finish within its 7200 s. The replica ring is
what costs time. With the ring running, a simulated microsecond took about
8 minutes at tt (whole-circuit testbench cut at 1.5 us) and about 7 minutes
at ss_cold (cut at 1 us). With the reset held, so that the ring never runs,
the whole deck took 16.7 minutes with the 50 ps step limit and 5.5 minutes
without it (signoff sim at tt, c443a1b). At ss_cold 3 us with the reset held
took 5.4 minutes at a 50 ps limit, 3.4 minutes at 100 ps and 1.2 minutes
with none.

The settling time inside the code sweep had the most slack, so each code
now fires 100 ns after its change instead of 150 ns, and the deck runs to
8.64 us. The five corners of the whole-circuit testbench then took 44 to 48
minutes each, seven or eight runs at once (signoff sim at 96eb5b3). The
CI run at 74c755e (clean clone, with design note 34) took 3044 s for
``make test``.

The model bench, the recalibration testbench and the planted fault on the
code DAC came after that run. The CI run at c738ba5 (clean clone) took
6926 s for ``make test``. The recalibration testbench alone took 59
minutes at tt. Its rows stand first among the project's own rows, but
signoff started it only 43 minutes into the run, when the whole-circuit
testbenches had freed their cores. The three planted faults of the range
gate's configuration then took 813 s. The run's length is
therefore set by the whole-circuit testbench, then the recalibration
testbench, then the faults, one after another. Order within signoff run is
the tool's own, and it was not changed here.

Other options were tried on the ring testbench cut at 150 ns at tt. KLU and
Sparse took the same time, and trtol = 20 saved nothing. reltol = 1e-3 took
53 s against 85 s, but lengthened the chain delay by 1.8% and the period by
0.25%. In the whole circuit the tolerance moved little: at ss_cold a run
at 1e-4 gave code 0 at 2.9289 ns and code 31 at 1.205 ns, against 2.9299 ns
and 1.2026 ns at 1e-3 (signoff sim, 96eb5b3 with reltol changed in a copy of
the deck). The 1e-4 run took 74 minutes. A
100 ps step limit passed the two points where the unlimited run had
stopped (tt at 1.10 us, ss_cold at 0.79 us) but has not been run to the end
at every corner, so the 50 ps limit stays.

34. Time step in the trim and mismatch testbenches
==================================================

The CI run at 2d5ceb9 lost the trim testbench at ss_cold, whose ring run at
trim 63 stopped at 59.6 ns on a time step too small (node TRIM2), and three
of the 30 mismatch samples at ss_cold, which stopped at 17 to 61 ns (nodes
CODE4 and TRIM2). Both nodes are kit buffer outputs held at a rail, and both
decks ran without a step limit. The ring testbench and the whole-circuit
testbench already run with a 50 ps limit, which also lowers the smallest
step that ngspice accepts by the same factor. The ring runs of the trim
testbench and both runs of the mismatch testbench now take the same 50 ps
limit.

35. Trim law of the model
=========================

The first fit of the model took the ratio mirror's law (188 + t) / (252 - t)
as it is. Against the transistor sweep at the calibrated trim it erred by
0.69% at tt, 2.25% at ss_cold, 0.92% at ss_hot, 1.60% at ff_cold and 2.24%
at ff_hot (signoff sim of the model bench at 5b5dfe4, one run a corner).
The VSTARVE diode currents of the seven fit points showed the cause: at
trims 0 and 63 they lay 1.7% above and 2.0% below the ideal law, because the
code DAC's output conductance compresses the trim ratio at the starving bias
line (the trim DAC's own VNM current spans 1.772, the diode current about
1.72). The fast corners calibrate at trims 3 and 7, far from the middle
where the law was pinned.

The law is now raised to a fitted exponent p, chosen on a grid of 0.001 for
the least residual of the currents. p comes out at 0.917 to 0.947, and the
largest error fell to 0.41% at tt, 2.13% at ss_cold, 0.77% at ss_hot,
0.27% at ff_cold and 0.36% at ff_hot (signoff sim at 4106bef).

What is left at ss_cold is a slope in code, from -1.3% at code 0 to +2.1%
at code 31. The fixed delay there grows with the current, as the sensing
lag of design note 26 does. A term in 1/I squared took the error below
0.3% at every corner in an offline fit of the same runs, but it is not part
of the model's law of a fixed delay plus a charge over a current, and the
row is met without it, so it was left out.

The planted fault code_dac_half_msb draws and netlists bit 4 with 8 units.
The fit then finds a base of 15.9 units and a unit of 1.37 uA, and the model
errs by 14.9% at code 16 at tt (signoff sim at 4106bef on a patched copy).

36. Recalibration request
=========================

The calibrated code-0 delay drifts 4 to 7% over a 40 C step without a new
calibration, so CAL_REQ reruns the search without a reset. Its plan was
reviewed before it was built (design review Q1 to Q5). The first plan took
a request in the first cycle of DONE, so a request raised 10 to 30 ns
before CAL_DONE rose cut CAL_DONE to a one- or two-cycle pulse. A request
is now taken only once DONE has lasted two cycles, and the logic testbench
sweeps the request's rise from 80 ns before to 40 ns after CAL_DONE rises
in 5 ns steps. Every rise before CAL_DONE was ignored and every later one
taken, and CAL_DONE stayed high for at least three cycles (make logic at
709885d, seven parameter sets).

On a request the logic spends 8 cycles in START before the first bit's own
8 settle cycles, because the bias line may have to return from code 31 and
trim 63 to code 0 and trim 32, a current step of about 5 to 1. The reset
path keeps its 182 cycles and has no START. A short RST_N pulse taken at
code 31 would open the first window 200 ns after the code step, so the
datasheet asks for RST_N low for 8 cycles once the chain has run at a code
other than 0.

With the request logic in place, the flow at the old RING_CLK constraint of
1.8 ns gave a setup slack of -0.106 ns at the slow corner on the rise
counter. The constraint now comes from the model: trim 63 at ff_hot gives
the fastest ring the search can reach, 2.145 ns, and RING_CLK is set 11%
below it at 1.9 ns. The flow then gave 0.087 ns of setup slack and
0.113 ns of hold slack (signoff sim of the flow bench at 709885d).

37. Recalibration in a configuration of its own
===============================================

The CI run at 258ef3b was stopped at its limit of 7200 s. On a clean clone
here the same commit took 7471 s for ``make test``. signoff starts the
testbenches in the order of the rows, and the recalibration rows, which are
the project's own, stand after every locked row. The recalibration
testbench, 63 minutes at tt, was started 46 minutes into the run and ran
alone at the end, and the planted faults took 932 s after it. A list
schedule of the measured run times of that run, eight at once in row order,
gives the same 109 minutes for the specification check. The schedule is an
estimate from those times, worked outside the repository.

The recalibration testbench and its five rows now form a configuration of
their own, ``signoff/recalibration.toml``, with the same cells, deck, post
script and limits. ``make test`` starts it at once beside the range gate's
configuration, as it does the drawn blocks' configurations, so the hour of
two calibrations overlaps the whole-circuit testbenches instead of
following them. The same schedule without the recalibration testbench
gives 55 minutes for the range gate's specification check, 61 with the
ninth simulation slowing the others by an eighth. The figures do not move,
since nothing that is simulated changed. The datasheet generator reads the
rows of both configurations.

Two ways of making the simulations cheaper were tried and not taken. The
XSPICE bridges of the logic make ngspice lower the truncation-error factor
trtol from 7 to 1 for the whole circuit, while the testbenches without logic
run at 7. With ``set xtrtol=7`` the whole-circuit testbench at tt took 25
minutes instead of about 41, but code 0 moved from 3.0459 to 3.0725 ns and
code 31 from 1.0644 to 1.0499 ns (extracted core, signoff sim at 258ef3b
with the line added in a copy of the deck, against the CI run at 258ef3b). The trim testbench
gives 3.0347 ns at trim 17, where the recalibration testbench's first
calibration ends at tt, and the present sweep gives 3.0344 ns at code 0, so
trtol stays at 1. KLU in place of Sparse took 206 s against 215 s for the
first 700 ns of the same deck (ngspice on the deck that signoff wrote at tt
in the CI run at 258ef3b, cut at 700 ns), because the PSP device
evaluations dominate.

The CI run at 198d570 (clean clone) took 4481 s for ``make test``. The
range gate's specification check took 3620 s and its planted faults 849 s,
and the recalibration's configuration, started beside it, took 4398 s and
gave SIGNOFF PASS. Every figure of the range gate's rows equals that of the
CI run at 258ef3b, and the recalibration figures equal those of a
``signoff run`` of the same configuration alone, which took 3590 s.

38. Gain of the switched units
==============================

Code 31 stayed at 1.203 ns (ss_cold) and 1.192 ns (ss_hot) after three
attempts on the fixed delay, because static gates spread by 1.95 over the
corners while code 31 tolerates about 1.4 once code 0 is held at 3.0 ns. The
fourth build scales the 31 switched units by 1 + g/8, g = 0 to 5, through a
second array of the same units on its own gate line (the gain array), and
calibration sets g from the replica ring's period at code 31.

The gain testbench searches the trim on the chain's code-0 delay and then
forces each gain at code 31. The table below comes from a signoff sim of
that testbench at 8e6165c, with the code DAC, the gain array and the starved
cells extracted.

========== ===== ========= ========= ========= ========= ========= =========
Corner     trim  g = 0     g = 1     g = 2     g = 3     g = 4     g = 5
========== ===== ========= ========= ========= ========= ========= =========
tt         18    1.052     0.979     0.925     0.879     0.843     0.811
ss_cold    57    1.226     1.166     1.118     1.079     1.043     1.013
ss_hot     36    1.214     1.151     1.105     1.065     1.031     0.998
ff_cold    8     0.951     0.871     0.812     0.765     0.725     0.691
ff_hot     4     0.927     0.849     0.791     0.745     0.707     0.674
========== ===== ========= ========= ========= ========= ========= =========

Delays are in ns. One step shortens code 31 by 60 to 80 ps at g = 1 and by
30 to 35 ps at g = 5, because the step adds a fixed current to a growing
one. The slow corners need g = 5, so the largest gain stays at 13/8.

39. Headroom at the largest gain
================================

At g = 5, code 31 and trim 63 the VSTARVE diode carries 1.46 times the
current of g = 0. The review of the plan (G3) put the starving device's
margin near zero with a 15% wider device, so the starving device, its pull-up
switch and the VSTARVE diode grew by 1.3 (62.4, 36.4 and 34.1 um) with their
ratio kept. The headroom testbench at ss_cold, g = 5, trim 63 then gave
11.1 mV for the starving device, a switch drop of 56.0 mV and 90.2 mV for
the DAC units (signoff sim at 8e6165c with the gain array extracted). The
wider devices add capacitance on MID, so the ring and the chain run about
1.5% slower at a given trim, which moves every corner about two trim codes
up.

40. Gain array's own rows
=========================

The gain array's first testbench compared the array's current at g = 5 with
31 x 5/8 code DAC units and missed by 7% at tt and 13% at ff_hot, and the
current at g = 5 was 0.85 to 0.91 of five times that at g = 1. Both come
from the drain voltages. The gain units sit at VSTARVE while the VNG diode
and the reference sit 0.3 to 0.5 V lower, and at g = 1 the units run in weak
inversion, where that difference moves their current most. Neither error
breaks the design. Every weight shares VNG, so the binary ratio holds at
every gain, and the thresholds are set from the whole chain's delay at each
gain, not from the nominal ratio. The rows were therefore changed before
they were first met to what the design needs: the current must rise at
every gain step, settle within 0.5% in the 680 ns between the gain decision
and CAL_DONE, and stay under 1 uA at g = 0. The off current is 447 nA at
ff_hot, which is the 31 units' own leakage at 85 C, not VNG. The array
passes these rows at the five corners (``signoff run`` of its configuration
at 8e6165c).

41. Gain thresholds and target count
====================================

The ring's period at code 31 and gain 1 (P31), and its code-0 period with
the chain's code-0 delay, were taken from a scratch copy of the ring
testbench that runs the ring at code 0 for 220 ns and at code 31 for 150 ns,
with the trim held near where each corner calibrates, after which the chain
ran at code 31 for each forced gain (signoff sim at 8e6165c, extracted code
DAC and starved cells, schematic gain array). The table below gives the
figures.

========== ===== ========== ======== ======== ========= ========= =========
Corner     trim  P0 (ns)    E (ns)   P31 (ns) g = 0     g = 1     g = 5
========== ===== ========== ======== ======== ========= ========= =========
tt         18    3.367      0.349    1.322    1.050     0.981     0.812
ss_cold    61    3.401      0.466    1.621    1.202     1.148     0.999
ss_hot     42    3.368      0.468    1.605    1.180     1.125     0.980
ff_cold    5     3.378      0.304    1.163    0.969     0.888     0.704
ff_hot     2     3.387      0.318    1.151    0.938     0.861     0.682
========== ===== ========== ======== ======== ========= ========= =========

The last three columns are code 31 in ns. The overhead E now spans 0.30 to
0.47 ns. The wire estimates on the re-arm nets add about 50 ps at every
corner, and the wider starving devices about 30 ps more. The target count
falls from 242 to 237 (3.376 ns), which centres code 0 between about
2.91 ns at the slow corners and 3.07 ns at ff_cold before the rounding of
the last trim step. ss_cold then calibrates near trim 62 of 63.

Code 31 at each gain is a straight line in P31 over the five corners within
15 ps. The threshold between gains g and g + 1 lies where the two lines'
mean crosses 1.0 ns: P31 = 1.310, 1.416, 1.494, 1.554 and 1.604 ns, or
183, 169, 160, 154 and 149 counts in the 120 ns window. The window opens
one reference cycle after the code step, while VSTARVE is still about 1.4%
of its current short of code 31, which lengthens P31 by about 0.7%, so each
threshold is one count lower: 182, 168, 159, 153 and 148. ss_cold and ss_hot
lie within a count or two of the last threshold and take g = 4 or 5 (code 31
near 1.03 or 1.00 ns), tt takes g = 1, and the fast corners g = 0.

42. Clock tree of the logic
===========================

With the clock gate in place the routed logic still left thirteen
flip-flops and the gate on CLK_REF, but the flow's clock tree put ten
sg13g2_buf_8 there, four of them delay buffers that balance the gated branch
against the registers. On transistors at tt the tree, the gate and the
thirteen flip-flops drew 50.5 uA, and the supply testbench gave 248.3 uA
(signoff sim of the supply testbench with that tree, on the tree of bf99326). The flow now builds its clock
trees from sg13g2_buf_2 without latency balancing across the clock gates
(CTS_ARGS in the flow's configuration). The free-running part is then one
root buffer, two leaf buffers and one load buffer, which draw 20.9 uA with
the gate and the flip-flops (ngspice on the supply testbench's clock cells
alone, tt). The flow still closes with 0.125 ns of setup slack, 0.086 ns of
hold slack and no routing violation.

43. Time of the sign-off run with the gain array
================================================

With the gain array extracted in every deck, a clean-clone ``.ci/run`` at
4aab88e had run 58 minutes when its five whole-circuit testbenches had
reached about 48 CPU minutes each, against about 45 minutes a corner for the
third build, and the rest of the specification check still waited for
cores. It was stopped there. The whole-circuit testbench cut at 1 us at tt
took 586 s on the third build (0dcc4e7), 650 s on the fourth with the gain
array on its schematic and over 720 s with it extracted (signoff sim, one
run a variant, five at once on 8 cores). The extracted gain array holds 125
devices, one a finger, and 151 capacitors.

The range gate's and the recalibration's configurations therefore simulate
the gain array's schematic, while its own configuration keeps it drawn, with
DRC, LVS and its rows on the extraction. The whole-circuit testbench with the
gain array extracted gave code 31 at 0.985 ns (ss_cold) and 0.977 ns
(ss_hot) in the signoff sim at bf99326, so the schematic view is not what
meets the row. The item stands in ``signoff/pending`` until the sign-off run
has the time for it.

44. Truncation error during the calibrations
============================================

The clean-clone CI runs at ee1780d and 92856e8 took 7335 s and 7229 s for
``make test``, over the two-hour limit of a CI run. The replica ring during
the calibrations sets the cost of the whole-circuit and recalibration
testbenches, and the recalibration testbench, one run of two calibrations,
ran beside the whole specification check. The XSPICE bridges of the logic
make ngspice lower the truncation-error factor trtol from 7 to 1 for the
whole run, while the testbenches without logic run at 7.

Running the whole deck at ``set xtrtol=7`` was tried first (signoff sim of
the top testbench at 92856e8, extracted core, five corners, and a copy of
the deck that saves the trim and gain lines). It took 35 to 39 minutes a corner against 58
minutes at tt for the unchanged deck, run beside it. At tt the calibration
ended at trim 19 instead of 18, and code 0 came to 3.061 ns against
3.018 ns. At ss_cold code 0 came to 2.896 ns against 2.913 ns in the CI run
at ee1780d, and at ss_hot code 31 to 0.968 ns against 0.976 ns. On the trim
testbench's deck at trim 19 and tt the ring period at trtol 7 and reltol 1e-3
lay 0.84% above the reference of reltol 1e-4 without bridges, and 0.04% at
trtol 1, so that setting is not taken.

The trim testbench's deck, with one ADC bridge on RING_CLK so that XSPICE
sets trtol, then gave the table below (ngspice on the decks that signoff
wrote at 92856e8, extracted core, a 20 ns chain run and a 95 ns ring run at
each point).
The reference runs at reltol 1e-4 without a bridge, as the trim testbench
does, and the other settings at reltol 1e-3, as the whole-circuit testbench
does. Ring points are the time points of the ring run.

========= ===== ========= ============== ============== ===========
Corner    Trim  trtol     Chain delay    Ring period    Ring points
========= ===== ========= ============== ============== ===========
tt        18    reference 3.0130 ns      3.34723 ns     7569
tt        18    1         +0.20%         +0.005%        6746
tt        18    3         -0.50%         -0.048%        4826
tt        40    reference 2.5648 ns      2.88102 ns     8584
tt        40    1         +0.15%         +0.060%        7564
tt        40    3         -0.25%         -0.113%        5364
ss_cold   18    reference 3.9141 ns      4.41035 ns     6319
ss_cold   18    1         +0.11%         -0.028%        5752
ss_cold   18    3         -0.81%         +0.052%        4066
ss_cold   40    reference 3.3739 ns      3.85061 ns     6988
ss_cold   40    1         -0.01%         +0.003%        6242
ss_cold   40    3         -0.84%         -0.069%        4323
========= ===== ========= ============== ============== ===========

At trtol 3 the ring takes 28 to 31% fewer time points than at 1 and its
period stays within 0.11% of the reference, while the chain delay lies up to
0.84% low. ngspice reads xtrtol again on every resume of a transient, so
both decks now stop after each CAL_DONE, clear xtrtol and resume at trtol 1.
Each calibration runs at trtol 3 and every trigger is timed at trtol 1, as
before. The whole-circuit testbench returns to 1 at 3.77 us, 38 ns after
CAL_DONE and 40 ns before the first trigger. The recalibration testbench
runs at 1 from 3.77 to 4.30 us, around its first triggers and the request,
and from 7.99 us, after the second CAL_DONE. A pytest case for each deck
holds its stop times against its generated schedule, so that no trigger falls
in a stretch at trtol 3.

The clean-clone CI run at 6ac2121 took 6375 s for ``make test``, against
7229 s at 92856e8. The range gate's rows took 5048 s and its planted faults
1313 s after them, and the recalibration testbench took 5243 s beside them.
The whole-circuit testbench took 56 to 62 minutes a corner, and every row
held as before. The search's last decision fell the other way at four of
the five corners, so code 0 moved by about one trim step (tt from 3.018 to
3.046 ns, ss_hot 2.914 to 2.896 ns, ff_cold 3.076 to 3.061 ns, ff_hot
3.076 to 3.051 ns) and ss_cold stayed at 2.913 ns. At tt the recalibration
testbench's reset calibration ended at trim 17, where the unchanged deck
ended at 18 (signoff sim at 92856e8 with the trim lines saved). One count of
a window is 0.42% of the period, and where the ring's edges fall against a
window's edges depends on the whole run before it, so the last decision at a
corner can turn on a period change far smaller than a count. The recalibration moved the trim from 17 to 18,
one step, the most that its row allows.
