Range gate replica ring testbench
* ----------------------------------------------------------------
* replica.sp
* Ring start-up, period and re-arm overhead
* ----------------------------------------------------------------
.include $ROOT/spice/rangegate_core.spice

.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supply and reference
VDD  vdd 0 {vdd}
IREF vdd iref 10u

* ---------------------------------------------------------------- trim word through kit buffers
VT5 trim_source5 0 {trim5*vdd}
VT4 trim_source4 0 {trim4*vdd}
VT3 trim_source3 0 {trim3*vdd}
VT2 trim_source2 0 {trim2*vdd}
VT1 trim_source1 0 {trim1*vdd}
VT0 trim_source0 0 {trim0*vdd}
XBT5 trim5 trim_source5 vdd 0 sg13g2_buf_1
XBT4 trim4 trim_source4 vdd 0 sg13g2_buf_1
XBT3 trim3 trim_source3 vdd 0 sg13g2_buf_1
XBT2 trim2 trim_source2 vdd 0 sg13g2_buf_1
XBT1 trim1 trim_source1 vdd 0 sg13g2_buf_1
XBT0 trim0 trim_source0 vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- code 0 and ring enable
XBC4 code4 0 vdd 0 sg13g2_buf_1
XBC3 code3 0 vdd 0 sg13g2_buf_1
XBC2 code2 0 vdd 0 sg13g2_buf_1
XBC1 code1 0 vdd 0 sg13g2_buf_1
XBC0 code0 0 vdd 0 sg13g2_buf_1
VEN  enable_source 0 PWL(0 0 20n 0 20.1n {vdd})
XBEN ring_en enable_source vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- trigger through 50 ohm
VTRIG trig_source 0 PWL(0 {vdd} 5n {vdd} 5.05n 0 15n 0 15.05n {vdd})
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

* The ring starts at the first trial trim of the search (100000), and the
* chain fires once before it starts, at the same bias.
.control
set wr_singlescale
set wr_vecnames
save v(trig_source) v(out) v(ring_clk) v(enable_source)
tran 1n 420n 0 50p
wrdata ring.dat v(trig_source) v(out) v(ring_clk) v(enable_source)
.endc
.end
