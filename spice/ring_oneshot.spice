* ----------------------------------------------------------------
* ring_oneshot.spice
* Re-arm one-shot and enable for the replica ring
* ----------------------------------------------------------------

.subckt ring_oneshot VDD VSS FIRED DONE RING_EN PULSE

* PULSE = (FIRED and DONE) or not RING_EN
* FIRED is the second cell's trip flag and DONE the first cell's. The
* pulse rises when the second cell trips and ends when the first cell's
* ramp has been emptied, so its width follows the corner. While the ring
* is off PULSE stays high and holds both cells reset.
XMNA BOTHB FIRED   NB  VSS sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMNB NB    DONE    VSS VSS sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMPA BOTHB FIRED   VDD VDD sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMPB BOTHB DONE    VDD VDD sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u

* output NAND, sized for the input buffer copy and the first cell's re-arm
XMNC PULSE BOTHB   NE  VSS sg13_lv_nmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6u
XMNE NE    RING_EN VSS VSS sg13_lv_nmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6u
XMPC PULSE BOTHB   VDD VDD sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8u
XMPE PULSE RING_EN VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u

.ends ring_oneshot
