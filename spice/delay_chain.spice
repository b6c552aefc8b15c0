* ----------------------------------------------------------------
* delay_chain.spice
* Two starved cells in series
* ----------------------------------------------------------------

.subckt delay_chain VDD VSS IN_B VSTARVE DLY

XCELL1 VDD VSS IN_B    MID_DLY VSTARVE VSS starved_cell
XCELL2 VDD VSS MID_DLY DLY     VSTARVE VSS starved_cell

* Load the first cell as the replica ring's clock tap does, so both
* first cells see the same output load.
XMTN TAP MID_DLY VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTP TAP MID_DLY VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends delay_chain
