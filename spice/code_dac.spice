* ----------------------------------------------------------------
* code_dac.spice
* Five-bit starving current DAC
* ----------------------------------------------------------------

.subckt code_dac VDD VSS VNM CODE4 CODE3 CODE2 CODE1 CODE0 VSTARVE

* Units are 2u by 4u fingers (8 um2) for about 2% current sigma at Vdsat
* near 0.15 V. Each weight is one instance of its unit fingers, so its
* mismatch draw scales with its whole area as its units in parallel would.
* The base switch is always on so the base sees the drop of a bit switch.
* Junction areas are those of the drawn pieces: quads (bits 3 and 4),
* pairs (bit 2, and eight base units), and single fingers (bits 0 and 1,
* and three base units).

* base current, 11 units in four pairs and three singles
XUB     BASE     VNM      VSS     VSS  sg13_lv_nmos w=22u  l=4u    ng=11 as=7.48p  ad=5.08p  ps=51.48u pd=33.08u
XSB     VSTARVE  VDD      BASE    VSS  sg13_lv_nmos w=5.5u l=0.13u ng=1  as=1.87p  ad=1.87p  ps=11.68u pd=11.68u

* bit 0, 1 unit, one single
XU0     TAIL0    VNM      VSS     VSS  sg13_lv_nmos w=2u   l=4u    ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* bit 1, 2 units, two singles
XU1     TAIL1    VNM      VSS     VSS  sg13_lv_nmos w=4u   l=4u    ng=2  as=1.36p  ad=1.36p  ps=9.36u  pd=9.36u

* bit 2, 4 units, two pairs
XU2     TAIL2    VNM      VSS     VSS  sg13_lv_nmos w=8u   l=4u    ng=4  as=2.72p  ad=1.52p  ps=18.72u pd=9.52u

* bit 3, 8 units, two quads
XU3     TAIL3    VNM      VSS     VSS  sg13_lv_nmos w=16u  l=4u    ng=8  as=4.24p  ad=3.04p  ps=28.24u pd=19.04u

* bit 4, 16 units, four quads
XU4     TAIL4    VNM      VSS     VSS  sg13_lv_nmos w=32u  l=4u    ng=16 as=8.48p  ad=6.08p  ps=56.48u pd=38.08u

* steering switches, 0.5u a unit for equal drops
* One finger each, as extraction gives one device a finger. Each bit's
* two switches are drawn as one pair that shares the tail diffusion.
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

* complement inverters, minimum size for a static steering gate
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

.ends code_dac
