Range gate trim sweep testbench
* ----------------------------------------------------------------
* trim.sp
* Code-0 delay and ring period at every trim code
* ----------------------------------------------------------------
.include $ROOT/spice/rangegate_core.spice

.param trim5=0 trim4=0 trim3=0 trim2=0 trim1=0 trim0=0 ring=0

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
VEN  enable_source 0 PWL(0 0 10n 0 10.1n {ring*vdd})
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

* The chain fires with the ring off at every trim, as after calibration.
* The ring is timed at the pairs of adjacent trims where the smallest
* period step lies, each run starting from the operating point.
* The ring runs keep a 50 ps step limit. Without it the run at trim 63
* stopped on a time step too small at ss_cold.
.control
set wr_singlescale
set wr_vecnames
save v(trig_source) v(out) v(ring_clk)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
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
  tran 1n 20n
  wrdata chain_$code v(trig_source) v(out)
  destroy all
end
alterparam ring = 1
foreach code 7 8 15 16 23 24 31 32 39 40 47 48 55 56 62 63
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
  tran 1n 95n 0 50p
  wrdata ring_$code v(ring_clk)
  destroy all
end
.endc
.end
