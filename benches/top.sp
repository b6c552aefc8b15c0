Range gate whole-circuit testbench
* ----------------------------------------------------------------
* top.sp
* Reset, calibration and code sweep with logic acting
* ----------------------------------------------------------------
.include $ROOT/spice/rangegate_core.spice
.include $ROOT/spice/rangegate_logic.spice
.include $ROOT/spice/rangegate_top.spice
.include $ROOT/benches/top_stimulus.inc
.option method=gear reltol=1e-3

* The calibration runs the ring for 3.6 us, which dominates the cost of this
* testbench. reltol = 1e-3 saves about 40% of it, and at ss_cold moved
* code 0 and code 31 by under 0.2% against 1e-4. Keep the 50 ps step limit:
* without it the run stopped on a time step too small during the search.
*
* The logic's bridges make ngspice lower trtol from 7 to 1 for the whole
* run. The calibration runs at trtol = 3, which takes about 30% fewer time
* points on the ring and keeps its period within 0.11% of the trim
* testbench's. The chain delay at 3 lies up to 0.84% low, so the run returns
* to trtol = 1 at 3.77 us, after CAL_DONE and before the first trigger.

* ---------------------------------------------------------------- supply and reference
VDD  vdd 0 {vdd}
IREF vdd iref 10u

* ---------------------------------------------------------------- reference clock and reset
VCLK clk_source 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
RCLK clk_source clk_ref 50
VRST rst_source 0 PWL(0 0 105n 0 105.1n {vdd})
RRST rst_source rst_n 50
VREQ req_source 0 0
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
save v(trig_source) v(out) v(cal_done) v(rst_n)
set xtrtol=3
stop when time > 3770n
tran 1n 8640n 0 50p
unset xtrtol
delete all
resume
set wr_singlescale
set wr_vecnames
wrdata top.dat v(trig_source) v(out) v(cal_done) v(rst_n)
.endc
.end
