* ----------------------------------------------------------------
* replica_ring.spice
* Replica ring of the delay path at code 0
* ----------------------------------------------------------------

.subckt replica_ring VDD VSS VSTARVE RING_EN RING_CLK

* copy of the delay path
XINB  VDD VSS PULSE RIN_B in_buffer
XCELA VDD VSS RIN_B A_OUT VSTARVE PULSE A_FIRE starved_cell
XCELB VDD VSS A_OUT B_OUT VSTARVE VSS   B_FIRE starved_cell
XOUTB VDD VSS B_OUT X out_buffer
XCX   X VSS cap_cmim w=6.26u l=6.26u
* The MIM is the 60 fF output load, so the buffer copy loads cell B as
* the chain's buffer loads its second cell.

* Re-arm from the second cell's trip flag, not from its output or the
* output buffer copy. The restoring stages and the buffer then overlap
* the re-arm and come off the overhead, which calibration cannot follow
* over corners. The pulse empties the first cell's ramp, restores its
* MID and holds its input high through the input buffer copy. The second
* cell is reset by the first cell's output, as in the chain, so its REARM
* is tied low.
XSHOT VDD VSS B_FIRE A_FIRE RING_EN PULSE ring_oneshot

* clock tap after the first cell, small so that it barely loads A_OUT,
* sized to drive one kit buffer input
XMTN1 TAP      A_OUT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTP1 TAP      A_OUT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTN2 RING_CLK TAP   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTP2 RING_CLK TAP   VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends replica_ring
