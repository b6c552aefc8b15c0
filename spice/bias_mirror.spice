* ----------------------------------------------------------------
* bias_mirror.spice
* Reference current input diode
* ----------------------------------------------------------------

.subckt bias_mirror VDD VSS IREF VNT

* input diode, five 2u by 2u fingers at 2 uA each
* Moderate inversion keeps VNT near 0.3 V, which leaves the trim DAC's
* NMOS copy room under its PMOS diode at 1.08 V and -20 C.
XMD   VNT   VNT   VSS  VSS  sg13_lv_nmos w=10u l=2u   ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u

* cascode diode, five 1u by 0.5u fingers
* The pin carries the cascode gate line to the trim DAC, whose copy then
* holds its drain at VNT at every corner. The copy's cascode uses the same
* finger at the same current, so the two gate-source drops cancel.
XMC   IREF  IREF  VNT  VSS  sg13_lv_nmos w=5u  l=0.5u ng=5 as=1.1p ad=1.1p ps=8.2u  pd=8.2u

.ends bias_mirror
