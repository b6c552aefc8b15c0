* ----------------------------------------------------------------
* delay_chain.spice
* Two starved cells in series
* ----------------------------------------------------------------

.subckt delay_chain VDD VSS IN_B VSTARVE DLY

XCELL1 VDD VSS IN_B    MID_DLY VSTARVE VSS FIRE1 starved_cell
XCELL2 VDD VSS MID_DLY DLY     VSTARVE VSS FIRE2 starved_cell

* Load the cells as the replica ring does: each trip flag with a copy of
* a one-shot input, the first output with a copy of the clock tap's first
* stage.
XMFN1 FLAG1 FIRE1  VSS VSS sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMFP1 FLAG1 FIRE1  VDD VDD sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMFN2 FLAG2 FIRE2  VSS VSS sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMFP2 FLAG2 FIRE2  VDD VDD sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMTN  TAP   MID_DLY VSS VSS sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMTP  TAP   MID_DLY VDD VDD sg13_lv_pmos w=2u  l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u

.ends delay_chain
