* ----------------------------------------------------------------
* gain_dac.spice
* Gain array of the switched code units
* ----------------------------------------------------------------

.subckt gain_dac VDD VSS VNM CODE4 CODE3 CODE2 CODE1 CODE0 GAIN2 GAIN1 GAIN0 VSTARVE

* A second set of the code DAC's 31 switched units, on gate line VNG. Each
* unit carries gain/8 of a code DAC unit, so weight i adds
* 2^i Iu gain/8 and every weight keeps its binary ratio at every gain.
* Junction areas are those of the drawn pieces: quads (bits 3 and 4),
* pairs (bit 2, the VNG diode and the mirror's four-finger output), and
* single fingers (the rest).

* ---------------------------------------------------------------- gain units
XG0     TAIL0    VNG      VSS     VSS  sg13_lv_nmos w=2u   l=4u    ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XG1     TAIL1    VNG      VSS     VSS  sg13_lv_nmos w=4u   l=4u    ng=2  as=1.36p  ad=1.36p  ps=9.36u  pd=9.36u
XG2     TAIL2    VNG      VSS     VSS  sg13_lv_nmos w=8u   l=4u    ng=4  as=2.72p  ad=1.52p  ps=18.72u pd=9.52u
XG3     TAIL3    VNG      VSS     VSS  sg13_lv_nmos w=16u  l=4u    ng=8  as=4.24p  ad=3.04p  ps=28.24u pd=19.04u
XG4     TAIL4    VNG      VSS     VSS  sg13_lv_nmos w=32u  l=4u    ng=16 as=8.48p  ad=6.08p  ps=56.48u pd=38.08u

* ---------------------------------------------------------------- steering switches
* code DAC sizes, 0.5u a unit
* Each bit's two switches are drawn as one pair that shares the tail
* diffusion.
XSO0    VSTARVE  CODE0    TAIL0   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.095p ad=0.17p  ps=0.88u  pd=1.68u
XSD0    VDD      CODEB0   TAIL0   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.095p ad=0.17p  ps=0.88u  pd=1.68u
XSO1    VSTARVE  CODE1    TAIL1   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.19p  ad=0.34p  ps=1.38u  pd=2.68u
XSD1    VDD      CODEB1   TAIL1   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.19p  ad=0.34p  ps=1.38u  pd=2.68u
XSO2    VSTARVE  CODE2    TAIL2   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.38p  ad=0.68p  ps=2.38u  pd=4.68u
XSD2    VDD      CODEB2   TAIL2   VSS  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.38p  ad=0.68p  ps=2.38u  pd=4.68u
XSO3    VSTARVE  CODE3    TAIL3   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1  as=0.76p  ad=1.36p  ps=4.38u  pd=8.68u
XSD3    VDD      CODEB3   TAIL3   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1  as=0.76p  ad=1.36p  ps=4.38u  pd=8.68u
XSO4    VSTARVE  CODE4    TAIL4   VSS  sg13_lv_nmos w=8u   l=0.13u ng=1  as=1.52p  ad=2.72p  ps=8.38u  pd=16.68u
XSD4    VDD      CODEB4   TAIL4   VSS  sg13_lv_nmos w=8u   l=0.13u ng=1  as=1.52p  ad=2.72p  ps=8.38u  pd=16.68u

* ---------------------------------------------------------------- code complements
XIP0    CODEB0   CODE0    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XIN0    CODEB0   CODE0    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XIP1    CODEB1   CODE1    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XIN1    CODEB1   CODE1    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XIP2    CODEB2   CODE2    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XIN2    CODEB2   CODE2    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XIP3    CODEB3   CODE3    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XIN3    CODEB3   CODE3    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XIP4    CODEB4   CODE4    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XIN4    CODEB4   CODE4    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ---------------------------------------------------------------- VNG generator
* One code DAC unit on VNM sets Iu in a one-finger PMOS diode. Output
* fingers of 1, 2 and 4 carry gain x Iu into an eight-unit diode, so the
* gain units run at gain/8 of Iu, with eight times the gm and slew current
* of a one-unit diode. The output switches sit in series and open while
* their bit is low, so no gain current flows at gain 0 and VNG falls
* below threshold.
XGR     VPG      VNM      VSS     VSS  sg13_lv_nmos w=2u   l=4u    ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* 4 um by 4 um fingers for about 1% ratio sigma
XGP     VPG      VPG      VDD     VDD  sg13_lv_pmos w=4u   l=4u    ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XGO0    GS0      VPG      VDD     VDD  sg13_lv_pmos w=4u   l=4u    ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XGO1    GS1      VPG      VDD     VDD  sg13_lv_pmos w=8u   l=4u    ng=2  as=2.72p  ad=2.72p  ps=17.36u pd=17.36u
XGO2    GS2      VPG      VDD     VDD  sg13_lv_pmos w=16u  l=4u    ng=4  as=5.44p  ad=3.04p  ps=34.72u pd=17.52u
* series switches, 1 um a finger so each drops under 10 mV
XGS0    VNG      GAINB0   GS0     VDD  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XGS1    VNG      GAINB1   GS1     VDD  sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XGS2    VNG      GAINB2   GS2     VDD  sg13_lv_pmos w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* VNG diode, eight gain units
XGD     VNG      VNG      VSS     VSS  sg13_lv_nmos w=16u  l=4u    ng=8  as=5.44p  ad=3.04p  ps=37.44u pd=19.04u

* ---------------------------------------------------------------- gain complements
XIPG0   GAINB0   GAIN0    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XING0   GAINB0   GAIN0    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XIPG1   GAINB1   GAIN1    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XING1   GAINB1   GAIN1    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XIPG2   GAINB2   GAIN2    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u  pd=1.88u
XING2   GAINB2   GAIN2    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u

.ends gain_dac
