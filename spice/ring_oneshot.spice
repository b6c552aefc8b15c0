* ----------------------------------------------------------------
* ring_oneshot.spice
* Re-arm one-shot and enable for the replica ring
* ----------------------------------------------------------------

.subckt ring_oneshot VDD VSS X RING_EN PULSE

* delayed inverse of X, sets the pulse width
XMN1 XD1   X     VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 XD1   X     VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 XD2   XD1   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 XD2   XD1   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 XDB   XD2   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP3 XDB   XD2   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PULSE = not ((X or XDB) and RING_EN)
XMNA PULSE X     NE  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB PULSE XDB   NE  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNE NE    RING_EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMPA PP    X     VDD VDD sg13_lv_pmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMPB PULSE XDB   PP  VDD sg13_lv_pmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMPE PULSE RING_EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ring_oneshot
