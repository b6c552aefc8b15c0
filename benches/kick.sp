Range gate bias kick testbench
* ----------------------------------------------------------------
* kick.sp
* Code-0 delay of an isolated trigger and of a 20 MHz train
* ----------------------------------------------------------------
.include $ROOT/spice/rangegate_core.spice

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supply and reference
VDD  vdd 0 {vdd}
IREF vdd iref 10u

* ---------------------------------------------------------------- trim 25, code 0, ring off
VT5 trim_source5 0 0
VT4 trim_source4 0 {vdd}
VT3 trim_source3 0 {vdd}
VT2 trim_source2 0 0
VT1 trim_source1 0 0
VT0 trim_source0 0 {vdd}
XBT5 trim5 trim_source5 vdd 0 sg13g2_buf_1
XBT4 trim4 trim_source4 vdd 0 sg13g2_buf_1
XBT3 trim3 trim_source3 vdd 0 sg13g2_buf_1
XBT2 trim2 trim_source2 vdd 0 sg13g2_buf_1
XBT1 trim1 trim_source1 vdd 0 sg13g2_buf_1
XBT0 trim0 trim_source0 vdd 0 sg13g2_buf_1
XBC4 code4 0 vdd 0 sg13g2_buf_1
XBC3 code3 0 vdd 0 sg13g2_buf_1
XBC2 code2 0 vdd 0 sg13g2_buf_1
XBC1 code1 0 vdd 0 sg13g2_buf_1
XBC0 code0 0 vdd 0 sg13g2_buf_1
XBEN ring_en 0 vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- 20 MHz trigger through 50 ohm
* The first falling edge meets a bias line that has been quiet since the
* operating point. The seventh follows six periods of the train, about
* eight time constants of the line.
VTRIG trig_source 0 PULSE({vdd} 0 5n 50p 50p 24.95n 50n)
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

.control
save v(vdd) v(trig_source) v(out) v(xdut.vstarve)
tran 1n 320n 0 50p
let half = 0.5*v(vdd)[0]
meas tran trig_first when v(trig_source)=$&half fall=1
meas tran out_first when v(out)=$&half fall=1
meas tran trig_train when v(trig_source)=$&half fall=7
meas tran out_train when v(out)=$&half fall=7
meas tran line_quiet find v(xdut.vstarve) at=4n
meas tran line_train find v(xdut.vstarve) at=304n
let isolated = (out_first - trig_first)*1e9
let train = (out_train - trig_train)*1e9
let kick = (isolated - train)/train*100
let line_shift = (line_train - line_quiet)*1e3
echo "isolated_ns = $&isolated"
echo "train_ns = $&train"
echo "kick_pct = $&kick"
echo "line_shift_mv = $&line_shift"
.endc
.end
