* ----------------------------------------------------------------
* ring_oneshot.spice
* Re-arm one-shot and enable for the replica ring
* ----------------------------------------------------------------

.subckt ring_oneshot VDD VSS FIRED DONE RING_EN PULSE

* PULSE = not ((FIRED or DONE) and RING_EN)
* The pulse rises when the second cell fires and ends when the first
* cell is re-armed (DONE high again), so its width follows the corner.
* The 6 um PMOS pair gives a pulse edge of about 40 ps into the input
* buffer copy and both re-arm gates, the NMOS side only has to end it,
* and the 1 um enable PMOS holds PULSE high while the ring is off.
XMNX PULSE FIRED   NE  VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMND PULSE DONE    NE  VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMNE NE    RING_EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u  pd=4.68u
XMPD PP    DONE    VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.4u  pd=6.68u
XMPX PULSE FIRED   PP  VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=2.04p ps=6.68u  pd=13.4u
XMPE PULSE RING_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends ring_oneshot
