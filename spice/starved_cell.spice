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
XMRA RAMP  REARM   VSS VSS sg13_lv_nmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u

* Precharge MID to VDD whenever IN is high. The charge that MID shares
* onto the ramp at each start is then the same after a long idle
* trigger as after the short re-arm pulse of the replica ring.
XMIN INB   IN      VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMIP INB   IN      VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMPC MID   INB     VDD VDD sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u

* ramp capacitor
XCR  RAMP  VSS cap_cmim w=5.95u l=5.95u

* Three inverters restore the edge. One inverter on a ramp of about
* 0.4 V/ns has too little gain and hands the next stage a 0.5 ns edge.
XMN1 SENSE RAMP    VSS VSS sg13_lv_nmos w=3u   l=0.27u ng=2 as=1.02p ad=0.51p ps=7.36u  pd=3.68u
XMP1 SENSE RAMP    VDD VDD sg13_lv_pmos w=6u   l=0.27u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMN2 SHARP SENSE   VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMP2 SHARP SENSE   VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u  pd=4.68u
XMN3 OUT   SHARP   VSS VSS sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u  pd=4.68u
XMP3 OUT   SHARP   VDD VDD sg13_lv_pmos w=10u  l=0.13u ng=2 as=3.4p  ad=1.7p  ps=21.36u pd=10.68u

.ends starved_cell
