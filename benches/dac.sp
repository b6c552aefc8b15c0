dac bias path into four starving loads
* ----------------------------------------------------------------
* dac.sp
* Bias path currents, headroom and settling
* ----------------------------------------------------------------

* Trapezoidal integration leaves a slow false tail on the load current
* after the code step, so Gear is used.
.option method=gear

.param tstep  = 100n
.param twidth = 800n
.param ttrim  = 1900n

* ---------------------------------------------------------------- supply and reference

VDD   vdd  0    {vdd}
IREF  vdd  iref 10u

* ---------------------------------------------------------------- bias path

Xbias vdd 0 iref vnt bias_mirror
Xtrim vdd 0 vnt trim5 trim4 trim3 trim2 trim1 trim0 vnm trim_dac
Xcode vdd 0 vnm code4 code3 code2 code1 code0 vstarve code_dac

* ---------------------------------------------------------------- starving loads

* Two chain cells and two ring cells, drains held at mid-ramp
XL1   hold1 vstarve vdd vdd sg13_lv_pmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XL2   hold2 vstarve vdd vdd sg13_lv_pmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XL3   hold3 vstarve vdd vdd sg13_lv_pmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XL4   hold4 vstarve vdd vdd sg13_lv_pmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
VH1   hold1 0 0.5
VH2   hold2 0 0.5
VH3   hold3 0 0.5
VH4   hold4 0 0.5

* ---------------------------------------------------------------- bit drivers

* Levels are set by alter for the DC points. In the transient the code
* steps from 0 to 31 and back, then the trim MSB is set (25 to 57).
VT0   tsrc0 0 DC 0
VT1   tsrc1 0 DC 0
VT2   tsrc2 0 DC 0
VT3   tsrc3 0 DC 0
VT4   tsrc4 0 DC 0
VT5   tsrc5 0 DC 0 PULSE(0 {vdd} {ttrim} 50p 50p 10u 20u)
VC0   csrc0 0 DC 0 PULSE(0 {vdd} {tstep} 50p 50p {twidth} 10u)
VC1   csrc1 0 DC 0 PULSE(0 {vdd} {tstep} 50p 50p {twidth} 10u)
VC2   csrc2 0 DC 0 PULSE(0 {vdd} {tstep} 50p 50p {twidth} 10u)
VC3   csrc3 0 DC 0 PULSE(0 {vdd} {tstep} 50p 50p {twidth} 10u)
VC4   csrc4 0 DC 0 PULSE(0 {vdd} {tstep} 50p 50p {twidth} 10u)

RT0   tsrc0 tin0 50
RT1   tsrc1 tin1 50
RT2   tsrc2 tin2 50
RT3   tsrc3 tin3 50
RT4   tsrc4 tin4 50
RT5   tsrc5 tin5 50
RC0   csrc0 cin0 50
RC1   csrc1 cin1 50
RC2   csrc2 cin2 50
RC3   csrc3 cin3 50
RC4   csrc4 cin4 50

XBT0  trim0 tin0 vdd 0 sg13g2_buf_1
XBT1  trim1 tin1 vdd 0 sg13g2_buf_1
XBT2  trim2 tin2 vdd 0 sg13g2_buf_1
XBT3  trim3 tin3 vdd 0 sg13g2_buf_1
XBT4  trim4 tin4 vdd 0 sg13g2_buf_1
XBT5  trim5 tin5 vdd 0 sg13g2_buf_1
XBC0  code0 cin0 vdd 0 sg13g2_buf_1
XBC1  code1 cin1 vdd 0 sg13g2_buf_1
XBC2  code2 cin2 vdd 0 sg13g2_buf_1
XBC3  code3 cin3 vdd 0 sg13g2_buf_1
XBC4  code4 cin4 vdd 0 sg13g2_buf_1

.control
save vdd vstarve vh1#branch

* ---------------------------------------------------------------- trim sweep at code 0

* Accumulators are made before the first analysis, in the constant
* plot, so they survive the new plot that every op opens.
let trim   = 0
let itrim  = vector(64)
let vsup   = 0
let stepmax = 0
op
let vsup = v(vdd)

while trim < 64
  let level = vsup*(trim - 2*floor(trim/2))
  alter vt0 dc = $&level
  let level = vsup*(floor(trim/2) - 2*floor(trim/4))
  alter vt1 dc = $&level
  let level = vsup*(floor(trim/4) - 2*floor(trim/8))
  alter vt2 dc = $&level
  let level = vsup*(floor(trim/8) - 2*floor(trim/16))
  alter vt3 dc = $&level
  let level = vsup*(floor(trim/16) - 2*floor(trim/32))
  alter vt4 dc = $&level
  let level = vsup*floor(trim/32)
  alter vt5 dc = $&level
  op
  let itrim[trim] = i(vh1)
  destroy all
  let trim = trim + 1
end

let index = 1
while index < 64
  let step = 100*(itrim[index] - itrim[index - 1])/itrim[index - 1]
  if step > stepmax
    let stepmax = step
  end
  let index = index + 1
end

let i_trim0  = 1e6*itrim[0]
let i_trim25 = 1e6*itrim[25]
let i_trim63 = 1e6*itrim[63]
let range    = itrim[63]/itrim[0]
echo "i_trim0_ua = $&i_trim0"
echo "i_trim25_ua = $&i_trim25"
echo "i_trim63_ua = $&i_trim63"
echo "trim_range = $&range"
echo "trim_max_step_pct = $&stepmax"

* ---------------------------------------------------------------- code 31 at trim 25

alter vt0 dc = $&vsup
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $&vsup
alter vt4 dc = $&vsup
alter vt5 dc = 0
alter vc0 dc = $&vsup
alter vc1 dc = $&vsup
alter vc2 dc = $&vsup
alter vc3 dc = $&vsup
alter vc4 dc = $&vsup
op
let i_code31 = 1e6*i(vh1)
echo "i_code31_ua = $&i_code31"
destroy all

* ---------------------------------------------------------------- headroom at code 31, trim 63

* Margin is Vds minus the model's saturation voltage (PSP vdss) from the
* operating point, one unit of each group. Units of a group share every
* terminal, so only mismatch separates them.
alter vt1 dc = $&vsup
alter vt2 dc = $&vsup
alter vt5 dc = $&vsup
op
let unit = @n.xcode.xub0.nsg13_lv_nmos[vds] - @n.xcode.xub0.nsg13_lv_nmos[vdss]
let margin = unit
let unit = @n.xcode.xu0_0.nsg13_lv_nmos[vds] - @n.xcode.xu0_0.nsg13_lv_nmos[vdss]
if unit < margin
  let margin = unit
end
let unit = @n.xcode.xu1_0.nsg13_lv_nmos[vds] - @n.xcode.xu1_0.nsg13_lv_nmos[vdss]
if unit < margin
  let margin = unit
end
let unit = @n.xcode.xu2_0.nsg13_lv_nmos[vds] - @n.xcode.xu2_0.nsg13_lv_nmos[vdss]
if unit < margin
  let margin = unit
end
let unit = @n.xcode.xu3_0.nsg13_lv_nmos[vds] - @n.xcode.xu3_0.nsg13_lv_nmos[vdss]
if unit < margin
  let margin = unit
end
let unit = @n.xcode.xu4_0.nsg13_lv_nmos[vds] - @n.xcode.xu4_0.nsg13_lv_nmos[vdss]
if unit < margin
  let margin = unit
end
let unit = @n.xtrim.xmf.nsg13_lv_nmos[vds] - @n.xtrim.xmf.nsg13_lv_nmos[vdss]
if unit < margin
  let margin = unit
end
let unit = @n.xtrim.xmt0.nsg13_lv_nmos[vds] - @n.xtrim.xmt0.nsg13_lv_nmos[vdss]
if unit < margin
  let margin = unit
end
let unit = @n.xtrim.xmt5.nsg13_lv_nmos[vds] - @n.xtrim.xmt5.nsg13_lv_nmos[vdss]
if unit < margin
  let margin = unit
end

let drop   = @n.xcode.xso4.nsg13_lv_nmos[vds]
let i_peak = 1e6*i(vh1)
let vline  = v(vstarve)
let margin = 1000*margin
let drop   = 1000*drop
echo "i_code31_trim63_ua = $&i_peak"
echo "vstarve_code31_trim63_v = $&vline"
echo "dac_margin_mv = $&margin"
echo "dac_switch_drop_mv = $&drop"
destroy all

* ---------------------------------------------------------------- code step 0 to 31 and back at trim 25

alter vt1 dc = 0
alter vt2 dc = 0
alter vt5 dc = 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
tran 0.5n 2.8u

let iload = i(vh1)
meas tran i_low  find iload at=95n
meas tran i_high find iload at=895n
meas tran i_end  find iload at=1795n
let i_10  = i_low + 0.1*(i_high - i_low)
let i_90  = i_low + 0.9*(i_high - i_low)
let i_up  = i_low + 0.99*(i_high - i_low)
let i_dn  = i_low + 0.01*(i_high - i_low)
let i_10d = i_low + 0.9*(i_high - i_low)
let i_90d = i_low + 0.1*(i_high - i_low)
meas tran t_rise trig iload val=$&i_10 rise=1 targ iload val=$&i_90 rise=1
meas tran t_fall trig iload val=$&i_10d fall=1 targ iload val=$&i_90d fall=1
meas tran t_up   when iload=$&i_up rise=last from=100n to=895n
meas tran t_dn   when iload=$&i_dn fall=last from=900n to=1795n
let rise_ns   = 1e9*t_rise
let fall_ns   = 1e9*t_fall
let settle_up = 1e9*(t_up - 100n)
let settle_dn = 1e9*(t_dn - 900n)
let tau_code0 = fall_ns/2.2
let drift     = 100*(i_end - i_low)/i_low
echo "step_rise_ns = $&rise_ns"
echo "step_fall_ns = $&fall_ns"
echo "settle_up_ns = $&settle_up"
echo "settle_down_ns = $&settle_dn"
echo "tau_code0_ns = $&tau_code0"
echo "return_error_pct = $&drift"

* ---------------------------------------------------------------- trim MSB step

meas tran i_trim25 find iload at=1895n
meas tran i_trim57 find iload at=2795n
let i_trim_1pct   = i_trim25 + 0.99*(i_trim57 - i_trim25)
let i_trim_01pct  = i_trim25 + 0.999*(i_trim57 - i_trim25)
meas tran t_trim_1pct  when iload=$&i_trim_1pct rise=last from=1900n to=2795n
meas tran t_trim_01pct when iload=$&i_trim_01pct rise=last from=1900n to=2795n
let trim_settle     = 1e9*(t_trim_1pct - 1900n)
let trim_settle_01  = 1e9*(t_trim_01pct - 1900n)
echo "trim_msb_settle_ns = $&trim_settle"
echo "trim_msb_settle_fine_ns = $&trim_settle_01"

* Mean error over a calibration window (8 settle cycles, then 20 cycles
* of the 50 MHz reference) as a share of the step
meas tran i_window avg iload from=2060n to=2460n
let window_error = 100*(i_window - i_trim57)/(i_trim57 - i_trim25)
echo "trim_msb_window_error_pct = $&window_error"
.endc

.end
