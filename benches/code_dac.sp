Code DAC output current testbench
* ----------------------------------------------------------------
* code_dac.sp
* Output current of the code DAC at all 32 codes
* ----------------------------------------------------------------
.include $ROOT/spice/starve_diode.spice

.param code4=0 code3=0 code2=0 code1=0 code0=0

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supplies
* The load diode has a supply of its own, so that its current is the
* DAC's output current alone.
VDD   vdd      0 {vdd}
VLOAD vdd_load 0 {vdd}

* ---------------------------------------------------------------- master current
* Eleven unit fingers carry the code-0 current of a calibrated chain at
* typical, as the trim DAC's VNM diode does.
IMASTER vdd vnm 13.5u
XMN vnm vnm 0 0 sg13_lv_nmos w=22u l=4u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u

* ---------------------------------------------------------------- code word through kit buffers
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

* ---------------------------------------------------------------- DAC and its load
XDUT vdd 0 vnm code4 code3 code2 code1 code0 vstarve code_dac
XLOAD vdd_load vstarve starve_diode

* Each code is an operating point of its own. The currents are gathered
* in the first plot and written as one table.
.control
set wr_singlescale
set wr_vecnames
set scratch = $curplot
let currents = vector(32)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = floor($code/16) % 2
  let bit3 = floor($code/8) % 2
  let bit2 = floor($code/4) % 2
  let bit1 = floor($code/2) % 2
  let bit0 = $code % 2
  alterparam code4 = $&bit4
  alterparam code3 = $&bit3
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  reset
  op
  let output = -i(vload)
  set result = $curplot
  setplot $scratch
  let currents[$code] = {$result}.output
  destroy $result
end
setplot new
let code = vector(32)
let current = {$scratch}.currents
setscale code current
wrdata code_dac.dat current
.endc
.end
