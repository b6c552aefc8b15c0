Range gate bias settling testbench
* ----------------------------------------------------------------
* settle.sp
* VSTARVE settling after the trim MSB decision
* ----------------------------------------------------------------
.include $ROOT/spice/rangegate_core.spice

.param trim5=1 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0
.param next5=1 next4=1

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supply and reference
VDD  vdd 0 {vdd}
IREF vdd iref 10u

* ---------------------------------------------------------------- trim word through kit buffers
* TRIM5 and TRIM4 move from trim to next at 20 ns with 50 ps edges, as
* the search's register does at a reference clock edge.
VT5  trim_source5 0 PWL(0 {trim5*vdd} 20n {trim5*vdd} 20.05n {next5*vdd})
VT4  trim_source4 0 PWL(0 {trim4*vdd} 20n {trim4*vdd} 20.05n {next4*vdd})
VT3  trim_source3 0 {trim3*vdd}
VT2  trim_source2 0 {trim2*vdd}
VT1  trim_source1 0 {trim1*vdd}
VT0  trim_source0 0 {trim0*vdd}
XBT5 trim5 trim_source5 vdd 0 sg13g2_buf_1
XBT4 trim4 trim_source4 vdd 0 sg13g2_buf_1
XBT3 trim3 trim_source3 vdd 0 sg13g2_buf_1
XBT2 trim2 trim_source2 vdd 0 sg13g2_buf_1
XBT1 trim1 trim_source1 vdd 0 sg13g2_buf_1
XBT0 trim0 trim_source0 vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- code 0, ring off, trigger idle
XBC4 code4 0 vdd 0 sg13g2_buf_1
XBC3 code3 0 vdd 0 sg13g2_buf_1
XBC2 code2 0 vdd 0 sg13g2_buf_1
XBC1 code1 0 vdd 0 sg13g2_buf_1
XBC0 code0 0 vdd 0 sg13g2_buf_1
XBEN ring_en 0 vdd 0 sg13g2_buf_1
VTRIG trig_source 0 {vdd}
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

* The search steps from trim 32 to 48 (MSB kept) or to 16 (MSB cleared).
* The end trims and their neighbours on the start side are operating
* points, which give the line's final level and one LSB.
.control
set wr_singlescale
set wr_vecnames
save v(xdut.vstarve) v(trim4)

* step up, 32 to 48
alterparam next5 = 1
alterparam next4 = 1
reset
tran 1n 600n
wrdata settle_up v(xdut.vstarve) v(trim4)
destroy all

* step down, 32 to 16
alterparam next5 = 0
alterparam next4 = 1
reset
tran 1n 600n
wrdata settle_down v(xdut.vstarve) v(trim4)
destroy all

* end levels
foreach code 48 47 16 17
  let bit5 = floor($code/32) % 2
  let bit4 = floor($code/16) % 2
  let bit3 = floor($code/8) % 2
  let bit2 = floor($code/4) % 2
  let bit1 = floor($code/2) % 2
  let bit0 = $code % 2
  alterparam trim5 = $&bit5
  alterparam trim4 = $&bit4
  alterparam trim3 = $&bit3
  alterparam trim2 = $&bit2
  alterparam trim1 = $&bit1
  alterparam trim0 = $&bit0
  reset
  op
  let vstarve = v(xdut.vstarve)
  wrdata level_$code vstarve
  destroy all
end
.endc
.end
