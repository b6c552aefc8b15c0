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
