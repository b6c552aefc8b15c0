Range gate drift testbench
* ----------------------------------------------------------------
* drift.sp
* Code-0 delay before and after a 40 C step
* ----------------------------------------------------------------
.include $ROOT/spice/rangegate_core.spice

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supply and reference
VDD  vdd 0 {vdd}
IREF vdd iref 10u

* ---------------------------------------------------------------- trim 32, code 0, ring off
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
XBEN ring_en 0 vdd 0 sg13g2_buf_1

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

* The trim stays where it is, as it would without recalibration. It scales
* every starving current alike, so trim 32 stands for the calibrated trim.
* The step goes down from corners above 40 C and up from the others.
.control
set wr_singlescale
set wr_vecnames
save v(trig_source) v(out)
tran 1n 30n
wrdata before.dat v(trig_source) v(out)
destroy all
let stepped = $temp + 40
if $temp > 40
  let stepped = $temp - 40
end
echo "stepped_temp = $&stepped"
option temp = $&stepped
tran 1n 30n
wrdata after.dat v(trig_source) v(out)
.endc
.end
