Range gate recalibration testbench
* ----------------------------------------------------------------
* recal.sp
* Calibration, then one recalibration request
* ----------------------------------------------------------------
.include $ROOT/spice/rangegate_core.spice
.include $ROOT/spice/rangegate_logic.spice
.include $ROOT/spice/rangegate_top.spice
.include $ROOT/benches/recal_stimulus.inc
.option method=gear reltol=1e-3

* The ring runs for two calibrations of 3.6 us and 3.8 us. Keep the 50 ps
* step limit of the top testbench, which stopped on a time step too small
* during the search without it.
*
* As in the top testbench, both calibrations run at trtol = 3 and the
* triggers after each at trtol = 1. The run stops at 3.77 us, after the
* first CAL_DONE, at 4.30 us, after the trigger that falls inside the
* recalibration, and at 7.99 us, after the second CAL_DONE.

* ---------------------------------------------------------------- supply and reference
VDD  vdd 0 {vdd}
IREF vdd iref 10u

* ---------------------------------------------------------------- clock, reset and request through 50 ohm
RCLK clk_source clk_ref 50
RRST rst_source rst_n 50
RREQ req_source cal_req 50

* ---------------------------------------------------------------- trigger and code through 50 ohm
RTRIG trig_source trig 50
RCODE0 code_source0 code0 50
RCODE1 code_source1 code1 50
RCODE2 code_source2 code2 50
RCODE3 code_source3 code3 50
RCODE4 code_source4 code4 50

* ---------------------------------------------------------------- range gate
XDUT vdd 0 iref trig clk_ref rst_n cal_req code4 code3 code2 code1 code0 out cal_done rangegate_top
XLOAD out 0 cap_cmim w=6.3u l=6.3u
* CAL_DONE drives one standard-cell input of the system's logic
XDONE_LOAD done_sink cal_done vdd 0 sg13g2_buf_1

.control
save v(trig_source) v(out) v(cal_done) v(rst_n) v(cal_req)
+ v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
set xtrtol=3
stop when time > 3770n
tran 1n 8090n 0 50p
unset xtrtol
delete all
stop when time > 4300n
resume
set xtrtol=3
delete all
stop when time > 7990n
resume
unset xtrtol
delete all
resume
set wr_singlescale
set wr_vecnames
wrdata recal.dat v(trig_source) v(out) v(cal_done) v(rst_n) v(cal_req)
+ v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
.endc
.end
