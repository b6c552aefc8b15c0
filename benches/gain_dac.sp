Gain array output current testbench
* ----------------------------------------------------------------
* gain_dac.sp
* Gain steps, gain settling and off current at code 31
* ----------------------------------------------------------------
.include $ROOT/spice/starve_diode.spice

.param gain2=0 gain1=0 gain0=0
.param step_at=200n

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supply and master current
* Twelve unit fingers carry the trim DAC's output, as its VNM diode does.
VDD     vdd 0 {vdd}
IMASTER vdd vnm 28u
XMN vnm vnm 0 0 sg13_lv_nmos w=24u l=4u ng=12 as=5.23p ad=4.48p ps=33.23u pd=28.48u

* ---------------------------------------------------------------- code 31 and gain step through kit buffers
XBC4 code4 vdd vdd 0 sg13g2_buf_1
XBC3 code3 vdd vdd 0 sg13g2_buf_1
XBC2 code2 vdd vdd 0 sg13g2_buf_1
XBC1 code1 vdd vdd 0 sg13g2_buf_1
XBC0 code0 vdd vdd 0 sg13g2_buf_1
VG2 gain_source2 0 PWL(0 0 {step_at} 0 {step_at+50p} {gain2*vdd})
VG1 gain_source1 0 PWL(0 0 {step_at} 0 {step_at+50p} {gain1*vdd})
VG0 gain_source0 0 PWL(0 0 {step_at} 0 {step_at+50p} {gain0*vdd})
XBG2 gain2 gain_source2 vdd 0 sg13g2_buf_1
XBG1 gain1 gain_source1 vdd 0 sg13g2_buf_1
XBG0 gain0 gain_source0 vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- gain array and its load
* VSENSE reads the gain array's current into VSTARVE.
XDUT vdd 0 vnm code4 code3 code2 code1 code0 gain2 gain1 gain0 dut_out gain_dac
VSENSE vstarve dut_out 0
XLOAD vdd vstarve starve_diode

* ---------------------------------------------------------------- code DAC unit copy
* One 2u by 4u finger on VNM with its drain held at VSTARVE's voltage.
EUNIT unit_hold 0 vstarve 0 1
VUNIT unit_hold unit_drain 0
XUNIT unit_drain vnm 0 0 sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Each gain is stepped from 0 at 200 ns, and the current is read 680 ns
* after the step and 3 us after it. Every measure is preset to -1 in its
* own plot, so one that fails leaves a value that the checks refuse
* instead of a value from an earlier run.
.control
set scratch = $curplot
let settles = vector(5)
let finals = vector(6)
let valid = vector(5)
let index = 0
foreach gain 1 2 3 4 5
  let bit2 = floor($gain/4) % 2
  let bit1 = floor($gain/2) % 2
  let bit0 = $gain % 2
  alterparam gain2 = $&bit2
  alterparam gain1 = $&bit1
  alterparam gain0 = $&bit0
  reset
  save i(vsense) i(vunit)
  tran 1n 3.2u 0 2n
  set result = $curplot

  let off = -1
  let early = -1
  let final = -1
  let unit = -1
  meas tran off find i(vsense) at=190n
  meas tran early find i(vsense) at=880n
  meas tran final find i(vsense) at=3.2u
  meas tran unit find i(vunit) at=3.2u
  let measured = (off gt -1) & (early gt 0) & (final gt 0) & (unit gt 0)
  let settle = abs(early - final)/final*100
  echo "settle_g$gain = $&settle"

  setplot $scratch
  let here = index
  let next = index + 1
  let settles[$&here] = {$result}.settle
  let valid[$&here] = {$result}.measured
  let finals[$&next] = {$result}.final
  if $gain = 1
    let finals[0] = {$result}.off
  end
  if $gain = 5
    let off_current = {$result}.off*1e9
    let gain_current = {$result}.final*1e6
    let unit_current = {$result}.unit*1e6
    let unit_share = {$result}.final/(31*5/8*{$result}.unit)
  end
  let index = index + 1
  destroy $result
end

echo "unit_ua = $&unit_current"
echo "gain5_ua = $&gain_current"
echo "unit_share = $&unit_share"
if valid[0] & valid[1] & valid[2] & valid[3] & valid[4]
  let steps = finals[1,5] - finals[0,4]
  let reversals = 5*mean(steps le 0)
  let settle_worst = vecmax(settles)
  echo "gain_reversals = $&reversals"
  echo "settle_pct = $&settle_worst"
  echo "off_na = $&off_current"
else
  echo "error: a measure failed, no figures printed"
end
.endc
.end
