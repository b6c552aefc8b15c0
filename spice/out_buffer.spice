* ----------------------------------------------------------------
* out_buffer.spice
* Schmitt inverter and 60 fF output driver
* ----------------------------------------------------------------

.subckt out_buffer VDD VSS DLY OUT

* Schmitt inverter
XMP1 PS   DLY  VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMP2 DLYB DLY  PS  VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMN2 DLYB DLY  NS  VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u  pd=3.68u
XMN1 NS   DLY  VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.51p ps=7.36u  pd=3.68u
XMPF PS   DLYB VSS VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMNF NS   DLYB VDD VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* driver
XMND OUT  DLYB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u  pd=4.68u
XMPD OUT  DLYB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

.ends out_buffer
