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
