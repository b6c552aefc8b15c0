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

* ---------------------------------------------------------------- trim 20, code 31, gain 1, ring off
* The state that calibration leaves at tt: the chain-delay search of the
* gain testbench ends at trim 18, and tt takes gain 1. Two trim codes are
* added for mismatch. Gain 1 is the largest that a tt part takes, because
* the threshold to gain 2 lies 7% away in ring period. The drivers are the
* logic's own buffers.
XBT5 trim5 0   vdd 0 sg13g2_buf_2
XBT4 trim4 vdd vdd 0 sg13g2_buf_2
XBT3 trim3 0   vdd 0 sg13g2_buf_2
XBT2 trim2 vdd vdd 0 sg13g2_buf_2
XBT1 trim1 0   vdd 0 sg13g2_buf_2
XBT0 trim0 0   vdd 0 sg13g2_buf_2
XBC4 code4 vdd vdd 0 sg13g2_buf_2
XBC3 code3 vdd vdd 0 sg13g2_buf_2
XBC2 code2 vdd vdd 0 sg13g2_buf_2
XBC1 code1 vdd vdd 0 sg13g2_buf_2
XBC0 code0 vdd vdd 0 sg13g2_buf_2
XBEN ring_en 0 vdd 0 sg13g2_buf_2
XBDONE cal_done vdd vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------- reference clock and the logic left on it
* After CAL_DONE the search's registers sit behind a clock gate. The cells
* below stay on CLK_REF, as in the routed netlist of the logic: the clock
* input buffer, three clock-tree buffers, one clock-tree load, the gate's
* clock pin and thirteen flip-flops with their data still (reset and request
* synchronisers, DONE's age, CAL_DONE and DAC_CODE). Each clock net gets
* 10 fF of estimated wiring.
VCLK clk_source 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
RCLK clk_source clk_ref 50
XBCLK clk_logic clk_ref vdd 0 sg13g2_buf_1

* clock tree
XTROOT clk_net   clk_logic vdd 0 sg13g2_buf_2
XTLEAF0 clk_leaf0 clk_net  vdd 0 sg13g2_buf_2
XTLEAF1 clk_leaf1 clk_net  vdd 0 sg13g2_buf_2
XTLOAD load_out  clk_leaf0 vdd 0 sg13g2_buf_2
XGATE  gated_clk clk_leaf1 0 vdd 0 sg13g2_lgcp_1

* flip-flops, seven and six on the two leaves
XFF0  q0  clk_leaf0 0 vdd vdd 0 sg13g2_dfrbpq_1
XFF1  q1  clk_leaf0 0 vdd vdd 0 sg13g2_dfrbpq_1
XFF2  q2  clk_leaf0 0 vdd vdd 0 sg13g2_dfrbpq_1
XFF3  q3  clk_leaf0 0 vdd vdd 0 sg13g2_dfrbpq_1
XFF4  q4  clk_leaf0 0 vdd vdd 0 sg13g2_dfrbpq_1
XFF5  q5  clk_leaf0 0 vdd vdd 0 sg13g2_dfrbpq_1
XFF6  q6  clk_leaf0 0 vdd vdd 0 sg13g2_dfrbpq_1
XFF7  q7  clk_leaf1 0 vdd vdd 0 sg13g2_dfrbpq_1
XFF8  q8  clk_leaf1 0 vdd vdd 0 sg13g2_dfrbpq_1
XFF9  q9  clk_leaf1 0 vdd vdd 0 sg13g2_dfrbpq_1
XFF10 q10 clk_leaf1 0 vdd vdd 0 sg13g2_dfrbpq_1
XFF11 q11 clk_leaf1 0 vdd vdd 0 sg13g2_dfrbpq_1
XFF12 q12 clk_leaf1 0 vdd vdd 0 sg13g2_dfrbpq_1

* clock wiring
CW_CLK0 clk_logic 0 10f
CW_CLK1 clk_net   0 10f
CW_CLK2 clk_leaf0 0 10f
CW_CLK3 clk_leaf1 0 10f

* ---------------------------------------------------------------- 20 MHz trigger through 50 ohm
VTRIG trig_source 0 PULSE({vdd} 0 20n 50p 50p 25n 50n)
RTRIG trig_source trig 50

* ---------------------------------------------------------------- gain 1 through kit buffers
XBG2 gain2 0 vdd 0 sg13g2_buf_1
XBG1 gain1 0 vdd 0 sg13g2_buf_1
XBG0 gain0 vdd vdd 0 sg13g2_buf_1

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
