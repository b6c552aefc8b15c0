* ----------------------------------------------------------------
* bias_mirror.spice
* Reference current input diode
* ----------------------------------------------------------------

.subckt bias_mirror VDD VSS IREF VNT

* input diode, five 4u by 2u fingers at 2 uA each
* Near weak inversion VNT stays at 0.20 to 0.34 V, which leaves the trim
* DAC's NMOS copy room under its PMOS diode at 1.08 V and -20 C.
XMD   VNT   VNT   VSS  VSS  sg13_lv_nmos w=20u l=2u   ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u

* cascode diode, five 2u by 0.5u fingers
* The pin carries the cascode gate line to the trim DAC. Its copy uses
* the same finger at the same current density, so the copy's drain sits
* at VNT at every corner.
XMC   IREF  IREF  VNT  VSS  sg13_lv_nmos w=10u l=0.5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u

.ends bias_mirror
