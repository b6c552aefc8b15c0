* ----------------------------------------------------------------
* in_buffer.spice
* Trigger input buffer, two inverters
* ----------------------------------------------------------------

.subckt in_buffer VDD VSS TRIG IN_B

* first stage, small for the 50 ohm source
XMN1 TRIG_B TRIG   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP1 TRIG_B TRIG   VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* second stage, drives the first cell's 20 um switch, reset NMOS and
* precharge inverter with edges under 50 ps
XMN2 IN_B   TRIG_B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.4u pd=6.68u
XMP2 IN_B   TRIG_B VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p  ad=0.85p ps=11.4u pd=5.68u

.ends in_buffer
