.. ----------------------------------------------------------------
.. crossings.rst
.. Short benches at the crossings of the ranges
.. ----------------------------------------------------------------

==================================
Range gate: runs at the crossings
==================================

1. Crossings
============

Besides the five corners, the ranges of the specification allow the four
crossings below. Each was run once, outside CI, through a scratch copy of the
configuration whose limits file adds these corners with the same keys.

============= ======= ======= ======= ========== =============================
Crossing      Process VDD     Temp    Passives   Purpose
============= ======= ======= ======= ========== =============================
ss_cold_hv    ss      1.32 V  -20 C   wcs        slow and cold at high supply
ff_hot_lv     ff      1.08 V  85 C    bcs        fast and hot at low supply
ss_bcs        ss      1.08 V  -20 C   bcs        slow devices, fast passives
ff_wcs        ff      1.32 V  85 C    wcs        fast devices, slow passives
============= ======= ======= ======= ========== =============================

2. Bias path and trim DAC
=========================

The trim_dac and settle benches were run at each crossing on the schematic
(the bias and trim work at f2cf063). Every row of the project's own holds.
The two passive crossings repeat ss_cold and ff_hot, because the bias path
holds no kit resistor or capacitor.

============= ========= ========= ====== ========= ========= ==========
Crossing      max step  min step  range  reversals I(27)     settle
============= ========= ========= ====== ========= ========= ==========
ss_cold_hv    0.928 %   0.908 %   1.775  0         26.79 uA  0.053 LSB
ff_hot_lv     0.924 %   0.904 %   1.771  0         27.00 uA  0.132 LSB
ss_bcs        0.928 %   0.907 %   1.773  0         26.61 uA  0.060 LSB
ff_wcs        0.925 %   0.905 %   1.772  0         27.16 uA  0.124 LSB
============= ========= ========= ====== ========= ========= ==========

3. Starved cell, ring and headroom
==================================

The cell, kick, headroom and ring benches were run at each crossing on the
schematic (the cell at 7a4f1dc, with the bias path of the first build's trim
DAC at twice its output). Nothing stopped working, and every headroom row
holds. The delays are at trim 25 without calibration, so they show the
spread that the trim must cover.

============= =============== ====== ============= ============= ======== ====================== =============
Crossing      delay 0 / 31    ratio  restore 0/31  swing 0/31    kick     starve / switch / DAC  E / start
============= =============== ====== ============= ============= ======== ====================== =============
ss_cold_hv    3.397 / 1.183   3.51   0.149 / 0.094 0.621 / 0.571 -0.078 % 232.9 / 59.5 / 407.9   0.177 / 33.8
ff_hot_lv     2.529 / 0.902   3.69   0.125 / 0.087 0.464 / 0.375 -0.133 % 90.9 / 47.8 / 234.2    0.159 / 35.7
ss_bcs        3.520 / 1.369   3.27   0.226 / 0.135 0.607 / 0.594 -0.020 % 46.6 / 53.9 / 193.6    0.298 / 25.7
ff_wcs        2.929 / 0.933   3.84   0.085 / 0.066 0.542 / 0.439 -0.141 % 237.3 / 42.8 / 452.3   0.085 / 42.5
============= =============== ====== ============= ============= ======== ====================== =============

Delays and restoring times are in ns, swings in V, headroom in mV, E and
start-up in ns. The ring's E at ss_bcs (0.298 ns) lies with the slow corners,
so the crossings add no case beyond the five corners' E spread, which stands
in ``signoff/pending``.

4. Drawn blocks
===============

The code DAC and the four starved cells were run at each crossing on their
extracted layouts through their own testbenches. The code DAC's DNL at
ff_hot_lv comes from the second build's DAC work, the other three from a
signoff sim at 7334c47. The quad's figures come from a signoff sim at
c21bcc1. Both blocks hold their rows at every crossing.

============= ========== ========== ================ ============ ============ ==============
Crossing      DAC DNL    DAC INL    DAC code 31 / 0  quad chain   quad ratio   ratio, re-arm
                                                                               held low
============= ========== ========== ================ ============ ============ ==============
ss_cold_hv    0.088 LSB  0.116 LSB  3.790            2.7668 ns    0.99974      0.99972
ff_hot_lv     0.030 LSB  not kept   not kept         1.9925 ns    0.99982      0.99981
ss_bcs        0.096 LSB  0.159 LSB  3.776            2.6170 ns    0.99973      0.99972
ff_wcs        0.046 LSB  0.109 LSB  3.783            2.5250 ns    0.99981      0.99982
============= ========== ========== ================ ============ ============ ==============

The DNL row holds within 0.5 LSB and the ratio row within 0.98 to 1.02.

5. Gain of the switched units
=============================

The gain testbench searches the trim on the chain's code-0 delay and then
forces each gain at code 31, on the extracted code DAC, gain array and
starved cells. It was run at each crossing through the scratch copy of the
configuration with the crossings as corners, and at tt_lv, typical
transistors at 1.08 V and 27 C (signoff sim of the gain testbench at
8e6165c). The table below gives code 31 in ns at each gain.

============= ===== ========= ========= ========= ========= ========= =========
Crossing      trim  g = 0     g = 1     g = 2     g = 3     g = 4     g = 5
============= ===== ========= ========= ========= ========= ========= =========
tt_lv         21    1.125     1.060     1.010     0.967     0.930     0.899
ss_cold_hv    38    1.072     1.000     0.946     0.902     0.862     0.829
ff_hot_lv     0     0.985     0.916     0.865     0.822     0.787     0.754
ss_bcs        42    1.222     1.158     1.109     1.070     1.035     1.001
ff_wcs        21    0.932     0.855     0.799     0.753     0.715     0.683
============= ===== ========= ========= ========= ========= ========= =========

Typical silicon at 1.08 V sits at 1.125 ns without the gain and needs
g = 2 (1.010 ns). At ff_hot_lv the chain-delay search runs out of trim at
trim 0 (code 0 at 2.925 ns), the case of the trim range that stands in
``signoff/pending``.

6. Whole circuit with calibration acting
========================================

The whole-circuit testbench ran once at each crossing with the logic acting,
through the same scratch configuration (signoff sim of the top testbench at
bf99326, extracted code DAC, gain array and starved cells). Every crossing
calibrated in 181.36 cycles, gave one output edge for every trigger and a
monotonic sweep. The gain is not printed by the testbench, so the table gives
the gain whose forced code-31 delay in section 5 lies nearest the measured
one.

============= =========== ============ ============ ============== =====
Crossing      code 0 (ns) first (ns)   code 31 (ns) smallest fall  gain
============= =========== ============ ============ ============== =====
tt_lv         2.981       2.982        1.002        14.0 ps        2
ss_cold_hv    3.040       3.030        1.003        16.7 ps        1
ff_hot_lv     2.927       2.927        0.916        13.4 ps        1
ss_bcs        2.906       2.909        0.976        10.2 ps        5
ff_wcs        3.055       3.048        0.942        17.8 ps        0
============= =========== ============ ============ ============== =====

Code 0 holds 2.85 to 3.15 ns and code 31 holds 0.90 to 1.10 ns at every
crossing. Code 31 misses the aim of 0.93 ns at ff_hot_lv by 14 ps, where
the search has run out of trim and code 0 itself lies 2.4% short, so the
fix is the wider trim law of the same pending row.
