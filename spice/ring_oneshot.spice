* ----------------------------------------------------------------
* ring_oneshot.spice
* Re-arm one-shot and enable for the replica ring
* ----------------------------------------------------------------

.subckt ring_oneshot VDD VSS FIRED DONE RING_EN PULSE

* PULSE = not ((FIRED or DONE) and RING_EN)
* The pulse rises when the second cell fires and ends when the first
* cell is re-armed (DONE high again), so its width follows the corner.
* The 8 um PMOS pair starts the pulse, and the NMOS side ends it, within
* about 40 ps into the input buffer copy and the first cell's MID
* restore. The 1 um enable PMOS holds PULSE high while the ring is off.
XMNX PULSE FIRED   NE  VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMND PULSE DONE    NE  VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMNE NE    RING_EN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6u
XMPD PP    DONE    VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8u
XMPX PULSE FIRED   PP  VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=2.72p ps=8u     pd=17.36u
XMPE PULSE RING_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends ring_oneshot
