* ----------------------------------------------------------------
* rangegate_core.spice
* Analog core of the range-gate delay generator
* ----------------------------------------------------------------
.subckt rangegate_core VDD VSS IREF TRIG TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CODE4 CODE3 CODE2 CODE1 CODE0 RING_EN RING_CLK OUT

* ---------------------------------------------------------------- bias path
XBIAS  VDD VSS IREF VNT bias_mirror
XTRIM  VDD VSS IREF VNT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VNM trim_dac
XCODE  VDD VSS VNM CODE4 CODE3 CODE2 CODE1 CODE0 VSTARVE code_dac
XDIODE VDD VSTARVE starve_diode

* ---------------------------------------------------------------- signal path
XIN    VDD VSS TRIG IN_B in_buffer
XCHAIN VDD VSS IN_B VSTARVE DLY delay_chain
XOUT   VDD VSS DLY OUT out_buffer

* ---------------------------------------------------------------- replica
XRING  VDD VSS VSTARVE RING_EN RING_CLK replica_ring

* ---------------------------------------------------------------- estimated wire loads
* Metal routing between blocks, about 0.2 fF/um, estimated from the floorplan.
CW_VNT      VNT      VSS 10f
CW_VNM      VNM      VSS 15f
CW_VSTARVE  VSTARVE  VSS 40f
CW_IN_B     IN_B     VSS 5f
CW_DLY      DLY      VSS 5f
CW_RING_CLK RING_CLK VSS 10f
CW_OUT      OUT      VSS 10f
.ends rangegate_core
