* ----------------------------------------------------------------
* in_buffer.spice
* Trigger input buffer, two inverters
* ----------------------------------------------------------------

.subckt in_buffer VDD VSS TRIG IN_B

* first stage, small for the 50 ohm source
XMN1 TRIG_B TRIG   VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1 TRIG_B TRIG   VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6u

* second stage, drives the first cell's 28 um switch and 8 um reset with
* edges under 50 ps. The wide PMOS is for the rising edge, which
* re-arms the ring's first cell.
XMN2 IN_B   TRIG_B VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8u
XMP2 IN_B   TRIG_B VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=25.36u pd=16u

.ends in_buffer
