* ----------------------------------------------------------------
* delay_chain.spice
* Two starved cells in series
* ----------------------------------------------------------------

.subckt delay_chain VDD VSS IN_B VSTARVE DLY

XCELL1 VDD VSS IN_B    MID_DLY VSTARVE VSS starved_cell
XCELL2 VDD VSS MID_DLY DLY     VSTARVE VSS starved_cell

* Load the first cell as the replica ring's clock tap and one-shot do,
* so both first cells see the same output load.
XMTN TAP MID_DLY VSS VSS sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u  pd=4.68u
XMTP TAP MID_DLY VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p  ad=1.7p  ps=21.36u pd=10.68u

.ends delay_chain
