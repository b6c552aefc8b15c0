* ----------------------------------------------------------------
* delay_chain.spice
* Two starved cells in series
* ----------------------------------------------------------------

.subckt delay_chain VDD VSS IN_B VSTARVE DLY

XCELL1 VDD VSS IN_B    MID_DLY VSTARVE VSS starved_cell
XCELL2 VDD VSS MID_DLY DLY     VSTARVE VSS starved_cell

* Load both cell outputs as the replica ring does: the one-shot's input
* gates and the first stage of the clock tap on the first, the one-shot's
* other input gates on the second.
XMTN  TAP  MID_DLY VSS VSS sg13_lv_nmos w=4u  l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u  pd=4.68u
XMTP  TAP  MID_DLY VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p  ad=1.7p  ps=21.36u pd=10.68u
XMDN  LOAD DLY     VSS VSS sg13_lv_nmos w=3u  l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMDP  LOAD DLY     VDD VDD sg13_lv_pmos w=8u  l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8u

.ends delay_chain
