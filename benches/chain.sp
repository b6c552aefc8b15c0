Range gate delay chain, code 0 and code 31
* ----------------------------------------------------------------
* chain.sp
* Delay chain testbench at both ends of the code
* ----------------------------------------------------------------

.include $ROOT/spice/delay_chain.spice

* supply
VDD  vdd 0 {vdd}

* ---------------------------------------------------------------- bias
* Bench diodes of the code DAC's size stand in for the code DAC.
XMB0 vs0 vs0 vdd vdd sg13_lv_pmos w=15u l=1u ng=3 as=3.4p ad=3.4p ps=22.04u pd=22.04u
IB0  vs0 0 13.5u
CB0  vs0 vdd 10p
XMB1 vs1 vs1 vdd vdd sg13_lv_pmos w=15u l=1u ng=3 as=3.4p ad=3.4p ps=22.04u pd=22.04u
IB1  vs1 0 51.5u
CB1  vs1 vdd 10p

* ---------------------------------------------------------------- trigger
* Two falling edges, 50 ohm source with 50 ps edges
VTR  trsrc 0 PULSE({vdd} 0 10n 50p 50p 10n 20n 2)
RT0  trsrc trig0 50
RT1  trsrc trig1 50

* ---------------------------------------------------------------- code 0 path
XIB0 vdd 0 trig0 inb0 in_buffer
XCH0 vdd 0 inb0 vs0 dly0 delay_chain
XOB0 vdd 0 dly0 out0 out_buffer
XCL0 out0 0 cap_cmim w=6.26u l=6.26u

* ---------------------------------------------------------------- code 31 path
XIB1 vdd 0 trig1 inb1 in_buffer
XCH1 vdd 0 inb1 vs1 dly1 delay_chain
XOB1 vdd 0 dly1 out1 out_buffer
XCL1 out1 0 cap_cmim w=6.26u l=6.26u

.option method=gear reltol=1e-4
.save v(vdd) v(trsrc) v(inb0) v(dly0) v(out0) v(out1) v(inb1) v(dly1)

.control
tran 2p 45n
let vh = 0.5*v(vdd)[0]

* falling delays, both edges
meas tran tf0a when v(trsrc)=vh fall=1
meas tran tf0b when v(trsrc)=vh fall=2
meas tran tr0a when v(trsrc)=vh rise=1
meas tran o0a  when v(out0)=vh fall=1
meas tran o0b  when v(out0)=vh fall=2
meas tran o1a  when v(out1)=vh fall=1
meas tran o1b  when v(out1)=vh fall=2
meas tran r0a  when v(out0)=vh rise=1
meas tran r1a  when v(out1)=vh rise=1
meas tran i0a  when v(inb0)=vh fall=1
meas tran d0a  when v(dly0)=vh fall=1

let code0  = (o0a - tf0a)*1e9
let code31 = (o1a - tf0a)*1e9
let repeat0  = (o0b - tf0b)*1e9
let repeat31 = (o1b - tf0b)*1e9

* the model's form, delay = t_f + Q/I, through both points
let fixed = (code31*51.5 - code0*13.5)/(51.5 - 13.5)

let rise0  = (r0a - tr0a)*1e12
let rise31 = (r1a - tr0a)*1e12
let inbuf  = (i0a - tf0a)*1e12
let outbuf = (o0a - d0a)*1e12

* one falling output edge per falling trigger edge
let high0 = v(out0) gt vh
let high1 = v(out1) gt vh
let n = length(high0)
let step0 = high0[0,n-2] - high0[1,n-1]
let step1 = high1[0,n-2] - high1[1,n-1]
let falls0 = mean(step0 gt 0.5)*(n-1)
let falls1 = mean(step1 gt 0.5)*(n-1)

echo "delay_code0_ns = $&code0"
echo "delay_code31_ns = $&code31"
echo "fixed_ns = $&fixed"
echo "repeat_code0_ns = $&repeat0"
echo "repeat_code31_ns = $&repeat31"
echo "rise_code0_ps = $&rise0"
echo "rise_code31_ps = $&rise31"
echo "in_buffer_ps = $&inbuf"
echo "out_buffer_ps = $&outbuf"
echo "falls_code0 = $&falls0"
echo "falls_code31 = $&falls1"
.endc

.end
