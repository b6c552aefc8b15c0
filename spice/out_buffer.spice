* ----------------------------------------------------------------
* out_buffer.spice
* Schmitt inverter and 60 fF output driver
* ----------------------------------------------------------------

.subckt out_buffer VDD VSS DLY OUT

* Schmitt inverter, 1 um feedback devices set the hysteresis
* The pull-up stack is wide because only the falling DLY edge is timed.
XMP1 PS   DLY  VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=20u    pd=13.4u
XMP2 DLYB DLY  PS  VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=20u    pd=13.4u
XMN2 DLYB DLY  NS  VSS sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMN1 NS   DLY  VSS VSS sg13_lv_nmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMPF PS   DLYB VSS VDD sg13_lv_pmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMNF NS   DLYB VDD VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* driver, 8 um NMOS for a falling edge of about 50 ps into 60 fF
XMND OUT  DLYB VSS VSS sg13_lv_nmos w=8u  l=0.13u ng=3 as=1.81p ad=1.81p ps=12u    pd=12u
XMPD OUT  DLYB VDD VDD sg13_lv_pmos w=6u  l=0.13u ng=2 as=2.04p ad=1.02p ps=13.4u  pd=6.68u

.ends out_buffer
