* ----------------------------------------------------------------
* starved_quad.spice
* Starved cells of the chain and the ring, drawn as one block
* ----------------------------------------------------------------

.subckt starved_quad VDD VSS VSTARVE IN_B MID_DLY DLY RIN_B A_OUT B_OUT PULSE

* Four separate instances, so that each cell draws its own mismatch.
* The layout interleaves them in this order.
XCELL1 VDD VSS IN_B    MID_DLY VSTARVE VSS   starved_cell
XCELA  VDD VSS RIN_B   A_OUT   VSTARVE PULSE starved_cell
XCELL2 VDD VSS MID_DLY DLY     VSTARVE VSS   starved_cell
XCELB  VDD VSS A_OUT   B_OUT   VSTARVE VSS   starved_cell

.ends starved_quad
