* ----------------------------------------------------------------
* delay_chain.spice
* Two starved cells in series
* ----------------------------------------------------------------

.subckt delay_chain VDD VSS IN_B VSTARVE DLY

XCELL1 VDD VSS IN_B    MID_DLY VSTARVE VSS starved_cell
XCELL2 VDD VSS MID_DLY DLY     VSTARVE VSS starved_cell

* Load both cell outputs as the replica ring's one-shot and clock tap
* do, so that chain and ring cells see the same output load.
XMTN  TAP  MID_DLY VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMTP  TAP  MID_DLY VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u
XMDN  LOAD DLY     VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDP  LOAD DLY     VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.4u pd=6.68u

.ends delay_chain
