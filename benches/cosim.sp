Calibration logic in d_cosim against a stand-in ring
* ----------------------------------------------------------------
* cosim.sp
* Co-simulation of the trim search at typical
* ----------------------------------------------------------------

.include $ROOT/spice/rangegate_logic.spice

.param tref=20n
.param code=19

* ---------------------------------------------------------------- supply and stimuli
VDD vdd 0 {vdd}

VCLK clk_src 0 PULSE(0 {vdd} 10n 50p 50p {tref/2-50p} {tref})
RCLK clk_src clk_ref 50

VRST rst_src 0 PWL(0 0 105n 0 105.1n {vdd})
RRST rst_src rst_n 1k

VCODE4 code4_src 0 {vdd*1}
VCODE3 code3_src 0 {vdd*0}
VCODE2 code2_src 0 {vdd*0}
VCODE1 code1_src 0 {vdd*1}
VCODE0 code0_src 0 {vdd*1}
RCODE4 code4_src code4 1k
RCODE3 code3_src code3 1k
RCODE2 code2_src code2 1k
RCODE1 code1_src code1 1k
RCODE0 code0_src code0 1k

* ---------------------------------------------------------------- logic under test
XLOGIC vdd 0 clk_ref rst_n ring_clk code4 code3 code2 code1 code0
+ trim5 trim4 trim3 trim2 trim1 trim0 ring_en
+ dac4 dac3 dac2 dac1 dac0 cal_done rangegate_logic

* Loads of about one DAC switch gate and its wire
CTRIM5 trim5 0 5f
CTRIM4 trim4 0 5f
CTRIM3 trim3 0 5f
CTRIM2 trim2 0 5f
CTRIM1 trim1 0 5f
CTRIM0 trim0 0 5f
CEN    ring_en 0 5f
CDAC4  dac4 0 5f
CDAC3  dac3 0 5f
CDAC2  dac2 0 5f
CDAC1  dac1 0 5f
CDAC0  dac0 0 5f
CDONE  cal_done 0 5f

* ---------------------------------------------------------------- stand-in ring
* A controlled digital oscillator replaces the replica ring. Its frequency
* is linear in trim, with period 3.6 ns x 1.10424 x 105.26 / (105.26 + trim),
* so the window count crosses 250 between trim 25 (249.1) and 26 (251.0).
BTRIM trim_value 0 V = 32*(v(trim5) > 0.5*vdd) + 16*(v(trim4) > 0.5*vdd)
+ + 8*(v(trim3) > 0.5*vdd) + 4*(v(trim2) > 0.5*vdd)
+ + 2*(v(trim1) > 0.5*vdd) + (v(trim0) > 0.5*vdd)
AOSC trim_value d_ring_free ring_osc
.model ring_osc d_osc cntl_array=[0 63] freq_array=[251.56e6 402.12e6]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p

ARING_EN [ ring_en ] [ d_ring_en ] ring_sense
.model ring_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
AGATE [ d_ring_free d_ring_en ] d_ring ring_gate
.model ring_gate d_and rise_delay=1p fall_delay=1p
ARING_OUT [ d_ring ] [ ring_src ] ring_drive
.model ring_drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
RRING ring_src ring_clk 200

.control
save vdd clk_ref rst_n cal_done ring_en trim5 trim4 trim3 trim2 trim1 trim0
+ dac4 dac3 dac2 dac1 dac0
tran 1n 4.1u

let vh = 0.5*v(vdd)[0]
meas tran t_release when v(rst_n)=vh rise=1
meas tran t_edge0 when v(clk_ref)=vh rise=1 td=t_release
meas tran t_done when v(cal_done)=vh rise=1
meas tran t_ring_off when v(ring_en)=vh fall=1

let cal_cycles = floor((t_done - t_edge0)/20n + 0.5) + 1
let last = length(v(trim5)) - 1
let trim_final = 32*(v(trim5)[last] gt vh) + 16*(v(trim4)[last] gt vh)
+ + 8*(v(trim3)[last] gt vh) + 4*(v(trim2)[last] gt vh)
+ + 2*(v(trim1)[last] gt vh) + (v(trim0)[last] gt vh)
let dac_code_final = 16*(v(dac4)[last] gt vh) + 8*(v(dac3)[last] gt vh)
+ + 4*(v(dac2)[last] gt vh) + 2*(v(dac1)[last] gt vh) + (v(dac0)[last] gt vh)
let release_cycles = floor((t_done - t_ring_off)/20n + 0.5)

echo "cal_cycles = $&cal_cycles"
echo "trim_final = $&trim_final"
echo "dac_code_final = $&dac_code_final"
echo "release_cycles = $&release_cycles"

* User CPU time of this ngspice process from /proc. The back-quoted
* command runs in a shell whose parent is ngspice, so ${PPID} names it.
echo "cpu_s = `cat /proc/${PPID}/stat | tr -cs 0123456789 x | cut -dx -f12 | numfmt --to-unit=100 --round=nearest --format=%.2f`"
.endc

.end
