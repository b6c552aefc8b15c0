Range gate code step testbench
* ----------------------------------------------------------------
* code_step.sp
* Bias settling after a code jump from 31 to 0
* ----------------------------------------------------------------
.include $ROOT/spice/rangegate_core.spice

.param gain2=0 gain1=0 gain0=0

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supply and reference
VDD  vdd 0 {vdd}
IREF vdd iref 10u

* ---------------------------------------------------------------- trim 17 through kit buffers
XBT5 trim5 0   vdd 0 sg13g2_buf_2
XBT4 trim4 vdd vdd 0 sg13g2_buf_2
XBT3 trim3 0   vdd 0 sg13g2_buf_2
XBT2 trim2 0   vdd 0 sg13g2_buf_2
XBT1 trim1 0   vdd 0 sg13g2_buf_2
XBT0 trim0 vdd vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------- code 31 to 0 at 100 ns, gain from the parameters
VCODE code_source 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
XBC4 code4 code_source vdd 0 sg13g2_buf_2
XBC3 code3 code_source vdd 0 sg13g2_buf_2
XBC2 code2 code_source vdd 0 sg13g2_buf_2
XBC1 code1 code_source vdd 0 sg13g2_buf_2
XBC0 code0 code_source vdd 0 sg13g2_buf_2
VG2 gain_source2 0 {gain2*vdd}
VG1 gain_source1 0 {gain1*vdd}
VG0 gain_source0 0 {gain0*vdd}
XBG2 gain2 gain_source2 vdd 0 sg13g2_buf_2
XBG1 gain1 gain_source1 vdd 0 sg13g2_buf_2
XBG0 gain0 gain_source0 vdd 0 sg13g2_buf_2
XBEN ring_en 0 vdd 0 sg13g2_buf_2

* ---------------------------------------------------------------- core, trigger idle
VTRIG trig_source 0 {vdd}
RTRIG trig_source trig 50
XDUT vdd 0 iref trig trim5 trim4 trim3 trim2 trim1 trim0
+ code4 code3 code2 code1 code0 gain2 gain1 gain0 ring_en ring_clk out rangegate_core
XLOAD out 0 cap_cmim w=6.3u l=6.3u
XRING_LOAD ring_clk_buffered ring_clk vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- diode copy
* A copy of the VSTARVE diode with its drain held at VSTARVE reads the
* diode's current without loading the line.
ECOPY copy_hold 0 xdut.vstarve 0 1
VCOPY copy_hold copy_drain 0
XCOPY copy_drain xdut.vstarve vdd vdd sg13_lv_pmos w=34.1u l=0.7u ng=4 as=8.69p ad=5.79p ps=52.51u pd=34.1u

* The VSTARVE diode's current sets the cells' current. The settling time is
* the last time the copy's current lies 1% above its value 1.5 us after the
* step, at the smallest and the largest gain.
.control
save i(vcopy)
foreach gain 0 5
  let bit2 = floor($gain/4) % 2
  let bit1 = floor($gain/2) % 2
  let bit0 = $gain % 2
  alterparam gain2 = $&bit2
  alterparam gain1 = $&bit1
  alterparam gain0 = $&bit0
  reset
  tran 1n 1600n
  let diode = abs(i(vcopy))
  let settled = -1
  let before = -1
  meas tran settled find diode at=1590n
  meas tran before find diode at=99n
  let bound = settled*1.01
  let crossed = -1
  meas tran crossed when diode=$&bound cross=LAST
  let settle_ns = (crossed - 100n)*1e9
  let ratio = before/settled
  if (settled gt 0) & (before gt 0) & (crossed gt 100n)
    echo "settle_ns_gain$gain = $&settle_ns"
    echo "step_ratio_gain$gain = $&ratio"
  else
    echo "code_step: a measure failed at gain $gain"
  end
  destroy all
end
.endc
.end
