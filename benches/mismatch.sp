Range gate mismatch testbench
* ----------------------------------------------------------------
* mismatch.sp
* Chain delay and ring period of one mismatch sample
* ----------------------------------------------------------------
.include $ROOT/spice/rangegate_core.spice

.param ring=0

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supply and reference
VDD  vdd 0 {vdd}
IREF vdd iref 10u

* ---------------------------------------------------------------- trim 32 and code 0 through kit buffers
XBT5 trim5 vdd vdd 0 sg13g2_buf_1
XBT4 trim4 0 vdd 0 sg13g2_buf_1
XBT3 trim3 0 vdd 0 sg13g2_buf_1
XBT2 trim2 0 vdd 0 sg13g2_buf_1
XBT1 trim1 0 vdd 0 sg13g2_buf_1
XBT0 trim0 0 vdd 0 sg13g2_buf_1
XBC4 code4 0 vdd 0 sg13g2_buf_1
XBC3 code3 0 vdd 0 sg13g2_buf_1
XBC2 code2 0 vdd 0 sg13g2_buf_1
XBC1 code1 0 vdd 0 sg13g2_buf_1
XBC0 code0 0 vdd 0 sg13g2_buf_1
VEN  enable_source 0 PWL(0 0 10n 0 10.1n {ring*vdd})
XBEN ring_en enable_source vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- trigger through 50 ohm
VTRIG trig_source 0 PWL(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd})
RTRIG trig_source trig 50

* ---------------------------------------------------------------- gain 0 through kit buffers
XBG2 gain2 0 vdd 0 sg13g2_buf_1
XBG1 gain1 0 vdd 0 sg13g2_buf_1
XBG0 gain0 0 vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- core
XDUT vdd 0 iref trig trim5 trim4 trim3 trim2 trim1 trim0
+ code4 code3 code2 code1 code0 gain2 gain1 gain0 ring_en ring_clk out rangegate_core
XLOAD out 0 cap_cmim w=6.3u l=6.3u
XRING_LOAD ring_clk_buffered ring_clk vdd 0 sg13g2_buf_1

* The sample keeps its mismatch across the reset, so the chain and the
* ring below are the same devices. The search would move both alike.
* Both runs keep a 50 ps step limit. Without it three samples at ss_cold
* stopped on a time step too small.
.control
set wr_singlescale
set wr_vecnames
save v(trig_source) v(out) v(ring_clk)
tran 1n 30n 0 50p
wrdata chain.dat v(trig_source) v(out)
destroy all
alterparam ring = 1
reset
tran 1n 110n 0 50p
wrdata ring.dat v(ring_clk)
.endc
.end
