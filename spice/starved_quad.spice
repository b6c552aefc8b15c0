* ----------------------------------------------------------------
* starved_quad.spice
* Starved cells of the chain and the ring, drawn as one block
* ----------------------------------------------------------------

.subckt starved_quad VDD VSS VSTARVE IN_B MID_DLY DLY RIN_B A_OUT B_OUT PULSE
+ A_FIRE B_FIRE FIRE1 FIRE2 REARM1

* Four separate instances, so that each cell draws its own mismatch.
* The layout interleaves them in this order. The chain's trip flags are
* ports because the delay chain loads them as the ring's one-shot loads
* A_FIRE and B_FIRE. Both first cells are re-armed by the edge that
* starts them (REARM1 from the trigger, PULSE in the ring), so that each
* gets the same charge from its MID restore.
XCELL1 VDD VSS IN_B    MID_DLY VSTARVE REARM1 FIRE1  starved_cell
XCELA  VDD VSS RIN_B   A_OUT   VSTARVE PULSE  A_FIRE starved_cell
XCELL2 VDD VSS MID_DLY DLY     VSTARVE VSS    FIRE2  starved_cell
XCELB  VDD VSS A_OUT   B_OUT   VSTARVE VSS    B_FIRE starved_cell

.ends starved_quad
