Range gate supply current testbench
* ----------------------------------------------------------------
* supply.sp
* Supply current at code 31 with a 20 MHz trigger
* ----------------------------------------------------------------
.include $ROOT/spice/rangegate_core.spice

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supply and reference
VDD  vdd 0 {vdd}
IREF vdd iref 10u

* ---------------------------------------------------------------- trim 63, code 31, ring off
* Trim 63 draws the most current that any calibration can select, so the
* figure bounds the calibrated one. The drivers are the logic's own buffers.
XBT5 trim5 vdd vdd 0 sg13g2_buf_2
XBT4 trim4 vdd vdd 0 sg13g2_buf_2
XBT3 trim3 vdd vdd 0 sg13g2_buf_2
XBT2 trim2 vdd vdd 0 sg13g2_buf_2
XBT1 trim1 vdd vdd 0 sg13g2_buf_2
XBT0 trim0 vdd vdd 0 sg13g2_buf_2
XBC4 code4 vdd vdd 0 sg13g2_buf_2
XBC3 code3 vdd vdd 0 sg13g2_buf_2
XBC2 code2 vdd vdd 0 sg13g2_buf_2
XBC1 code1 vdd vdd 0 sg13g2_buf_2
XBC0 code0 vdd vdd 0 sg13g2_buf_2
XBEN ring_en 0 vdd 0 sg13g2_buf_2
XBDONE cal_done vdd vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------- reference clock
* The clock input buffer drives an estimated load of the logic's 49 clock
* pins and their wiring. The logic's own switching is not in this figure.
VCLK clk_source 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
RCLK clk_source clk_ref 50
XBCLK clk_buffered clk_ref vdd 0 sg13g2_buf_1
CCLK clk_buffered 0 150f

* ---------------------------------------------------------------- 20 MHz trigger through 50 ohm
VTRIG trig_source 0 PULSE({vdd} 0 20n 50p 50p 25n 50n)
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
save i(vdd)
tran 1n 420n
set wr_singlescale
set wr_vecnames
wrdata supply.dat i(vdd)
.endc
.end
