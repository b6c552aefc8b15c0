* ----------------------------------------------------------------
* starved_cell.spice
* Current-starved delay cell with re-arm
* ----------------------------------------------------------------

.subckt starved_cell VDD VSS IN OUT VSTARVE REARM

* starving device, twice the bias diode
XMS  MID   VSTARVE VDD VDD sg13_lv_pmos w=30u  l=1u    ng=6 as=6.8p  ad=5.1p  ps=42.72u pd=32.04u

* pull-up switch, ramp reset and re-arm
XMSW RAMP  IN      MID VDD sg13_lv_pmos w=8u   l=0.13u ng=2 as=1.36p ad=2.72p ps=8.68u  pd=17.36u
XMPD RAMP  IN      VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMRA RAMP  REARM   VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* Once OUT has fallen, pull the ramp and MID to VDD. MID then starts
* every pass from VDD, in the ring as after an idle trigger, so both
* see the same charge sharing onto the ramp.
XMLA RAMP  OUT     VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* ramp capacitor
XCR  RAMP  VSS cap_cmim w=5u l=5u

* Three inverters restore the edge. One inverter on a ramp of about
* 0.4 V/ns has too little gain and hands the next stage a 0.5 ns edge.
XMN1 SENSE RAMP    VSS VSS sg13_lv_nmos w=2u   l=0.4u  ng=2 as=0.68p ad=0.34p ps=5.36u  pd=2.68u
XMP1 SENSE RAMP    VDD VDD sg13_lv_pmos w=4u   l=0.4u  ng=2 as=1.36p ad=0.68p ps=9.36u  pd=4.68u
XMN2 SHARP SENSE   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMP2 SHARP SENSE   VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMN3 OUT   SHARP   VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMP3 OUT   SHARP   VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u  pd=4.68u

.ends starved_cell
