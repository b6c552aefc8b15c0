* ----------------------------------------------------------------
* starved_cell.spice
* Current-starved delay cell with re-arm
* ----------------------------------------------------------------

.subckt starved_cell VDD VSS IN OUT VSTARVE REARM

* starving device, twice the bias diode
XMS  MID   VSTARVE VDD VDD sg13_lv_pmos w=30u  l=1u    ng=6 as=6.8p  ad=5.1p  ps=42.72u pd=32.04u

* pull-up switch, ramp reset and re-arm
* The reset NMOS clears the ramp within the trigger's 2 ns high time, and
* the re-arm NMOS clears about 90 fF within the ring's short pulse.
* The switch is 20 um wide so that it drops under 0.1 V at code 31 and
* full trim in the slow cold corner.
XMSW RAMP  IN      MID VDD sg13_lv_pmos w=20u  l=0.13u ng=4 as=5.1p  ad=3.4p  ps=32u    pd=21.4u
XMPD RAMP  IN      VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMRA RAMP  REARM   VSS VSS sg13_lv_nmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.4u  pd=6.68u

* Precharge MID to VDD whenever IN is high. The charge that MID shares
* onto the ramp at each start is then nearly the same after a long idle
* trigger as after the short re-arm pulse of the replica ring. The
* precharge inverter is strong because MID must recover within that
* pulse, and the 20 um switch has made MID larger.
XMIN INB   IN      VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMIP INB   IN      VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMPC MID   INB     VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ramp capacitor, 55 fF of MIM for 3.0 ns at 27 uA a cell at tt
XCR  RAMP  VSS cap_cmim w=6u    l=6u

* Three inverters restore the edge. The first is wide with its trip
* point below mid-supply, because at 1.08 V and -20 C the two
* thresholds nearly add up to the supply and a small sensing inverter
* adds a delay that does not scale with the starving current. The next
* two are skewed for the falling output edge, and the last drives the
* next cell's 20 um switch and precharge inverter.
XMN1 SENSE RAMP    VSS VSS sg13_lv_nmos w=8u   l=0.13u ng=3 as=1.81p ad=1.81p ps=12u    pd=12u
XMP1 SENSE RAMP    VDD VDD sg13_lv_pmos w=8u   l=0.13u ng=3 as=1.81p ad=1.81p ps=12u    pd=12u
XMN2 SHARP SENSE   VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMP2 SHARP SENSE   VDD VDD sg13_lv_pmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.4u  pd=6.68u
XMN3 OUT   SHARP   VSS VSS sg13_lv_nmos w=8u   l=0.13u ng=3 as=1.81p ad=1.81p ps=12u    pd=12u
XMP3 OUT   SHARP   VDD VDD sg13_lv_pmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.4u  pd=6.68u

.ends starved_cell
