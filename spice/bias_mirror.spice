* ----------------------------------------------------------------
* bias_mirror.spice
* Reference current input diode
* ----------------------------------------------------------------

.subckt bias_mirror VDD VSS IREF VNT

* 105 fingers of 0.3u, the finger of every trim DAC unit, so the fixed
* branch and the trim bits copy this diode by finger count alone
XMD   IREF VNT VSS VSS sg13_lv_nmos w=31.5u l=6u ng=105 as=6.03p ad=6.03p ps=72u pd=72u

* The pin and the gate line are one node. A short silicide strap gives
* the gate line its own net, so the top netlist can route it apart.
XRVNT IREF VNT VSS rsil w=1u l=1u

.ends bias_mirror
