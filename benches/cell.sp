Range gate starved cell testbench
* ----------------------------------------------------------------
* cell.sp
* Ramp start, trip and restoring delay of the first cell
* ----------------------------------------------------------------
.include $ROOT/spice/rangegate_core.spice

.param trim5=0 trim4=1 trim3=1 trim2=0 trim1=0 trim0=1
.param code4=0 code3=0 code2=0 code1=0 code0=0

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supply and reference
VDD  vdd 0 {vdd}
IREF vdd iref 10u

* ---------------------------------------------------------------- trim 25 and code through kit buffers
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
VC4 code_source4 0 {code4*vdd}
VC3 code_source3 0 {code3*vdd}
VC2 code_source2 0 {code2*vdd}
VC1 code_source1 0 {code1*vdd}
VC0 code_source0 0 {code0*vdd}
XBC4 code4 code_source4 vdd 0 sg13g2_buf_1
XBC3 code3 code_source3 vdd 0 sg13g2_buf_1
XBC2 code2 code_source2 vdd 0 sg13g2_buf_1
XBC1 code1 code_source1 vdd 0 sg13g2_buf_1
XBC0 code0 code_source0 vdd 0 sg13g2_buf_1
XBEN ring_en 0 vdd 0 sg13g2_buf_1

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

* Trim 25 is the typical operating point at tt. Each code runs from its
* own operating point. The step is the ramp 50 ps after IN_B falls, the
* trip the ramp where SENSE falls through half VDD, and the swing the trip
* less the step. Nets inside the drawn starved cells are probed by their
* extracted names (xcell1_ramp), so this deck needs the layout.
.control
save v(trig_source) v(out) v(xdut.in_b) v(xdut.mid_dly)
+ v(xdut.xquad.xcell1_ramp) v(xdut.xquad.xcell1_sense)
* code 0
alterparam code4 = 0
alterparam code3 = 0
alterparam code2 = 0
alterparam code1 = 0
alterparam code0 = 0
reset
tran 1n 12n 0 20p
let half = 0.5*v(vdd)[0]
meas tran trig_fall when v(trig_source)=$&half fall=1
meas tran in_fall when v(xdut.in_b)=$&half fall=1
meas tran sense_fall when v(xdut.xquad.xcell1_sense)=$&half fall=1
meas tran cell_fall when v(xdut.mid_dly)=$&half fall=1
meas tran out_fall when v(out)=$&half fall=1
let start_at = in_fall + 50p
meas tran step find v(xdut.xquad.xcell1_ramp) at=$&start_at
meas tran trip find v(xdut.xquad.xcell1_ramp) at=sense_fall
let early = sense_fall - 100p
meas tran ramp_early find v(xdut.xquad.xcell1_ramp) at=$&early
let ramp_ns = (sense_fall - in_fall)*1e9
let restore_ns = (cell_fall - sense_fall)*1e9
let delay_ns = (out_fall - trig_fall)*1e9
let slope = (trip - ramp_early)/0.1
echo "step0_v = $&step"
echo "trip0_v = $&trip"
echo "ramp0_ns = $&ramp_ns"
echo "restore0_ns = $&restore_ns"
echo "delay0_ns = $&delay_ns"
let swing = trip - step
echo "slope0_v_per_ns = $&slope"
echo "swing0_v = $&swing"
destroy all

* code 31
alterparam code4 = 1
alterparam code3 = 1
alterparam code2 = 1
alterparam code1 = 1
alterparam code0 = 1
reset
tran 1n 12n 0 20p
let half = 0.5*v(vdd)[0]
meas tran trig_fall when v(trig_source)=$&half fall=1
meas tran in_fall when v(xdut.in_b)=$&half fall=1
meas tran sense_fall when v(xdut.xquad.xcell1_sense)=$&half fall=1
meas tran cell_fall when v(xdut.mid_dly)=$&half fall=1
meas tran out_fall when v(out)=$&half fall=1
let start_at = in_fall + 50p
meas tran step find v(xdut.xquad.xcell1_ramp) at=$&start_at
meas tran trip find v(xdut.xquad.xcell1_ramp) at=sense_fall
let early = sense_fall - 100p
meas tran ramp_early find v(xdut.xquad.xcell1_ramp) at=$&early
let ramp_ns = (sense_fall - in_fall)*1e9
let restore_ns = (cell_fall - sense_fall)*1e9
let delay_ns = (out_fall - trig_fall)*1e9
let slope = (trip - ramp_early)/0.1
echo "step31_v = $&step"
echo "trip31_v = $&trip"
echo "ramp31_ns = $&ramp_ns"
echo "restore31_ns = $&restore_ns"
echo "delay31_ns = $&delay_ns"
let swing = trip - step
echo "slope31_v_per_ns = $&slope"
echo "swing31_v = $&swing"
destroy all
.endc
.end
