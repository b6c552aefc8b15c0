* ----------------------------------------------------------------
* trim_dac.spice
* Six-bit trim DAC setting the master current
* ----------------------------------------------------------------

.subckt trim_dac VDD VSS VNT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VNM

* fixed branch
* 92 fingers rather than 105 because the mirrors behind it compress the
* range. This gives I(63)/I(0) near 1.6 at the starving device, not here.
* The always-on switch gives it the drop that the trim bits see.
XMF     FIXED    VNT      VSS     VSS  sg13_lv_nmos w=27.6u l=6u ng=92 as=5.334p ad=5.244p ps=63.76u pd=62.56u
XSF     PSUM     VDD      FIXED   VSS  sg13_lv_nmos w=27.6u l=0.13u ng=92 as=5.334p ad=5.244p ps=63.76u pd=62.56u

* trim bits, one 0.3u by 6u finger per LSB
* Long fingers keep Vdsat near 0.15 V at 95 nA each and 1.8 um2 per LSB.
XMT0    TAIL0    VNT      VSS     VSS  sg13_lv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMT1    TAIL1    VNT      VSS     VSS  sg13_lv_nmos w=0.6u l=6u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMT2    TAIL2    VNT      VSS     VSS  sg13_lv_nmos w=1.2u l=6u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XMT3    TAIL3    VNT      VSS     VSS  sg13_lv_nmos w=2.4u l=6u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XMT4    TAIL4    VNT      VSS     VSS  sg13_lv_nmos w=4.8u l=6u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
XMT5    TAIL5    VNT      VSS     VSS  sg13_lv_nmos w=9.6u l=6u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u

* steering switches
* Switch width follows the bit weight so every unit sees the same drop.
* One narrow switch on the MSB cost 0.2 LSB of step through channel-length modulation.
XSO0    PSUM     TRIM0    TAIL0   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSD0    VDD      TRIMB0   TAIL0   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSO1    PSUM     TRIM1    TAIL1   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XSD1    VDD      TRIMB1   TAIL1   VSS  sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XSO2    PSUM     TRIM2    TAIL2   VSS  sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XSD2    VDD      TRIMB2   TAIL2   VSS  sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XSO3    PSUM     TRIM3    TAIL3   VSS  sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XSD3    VDD      TRIMB3   TAIL3   VSS  sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XSO4    PSUM     TRIM4    TAIL4   VSS  sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
XSD4    VDD      TRIMB4   TAIL4   VSS  sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
XSO5    PSUM     TRIM5    TAIL5   VSS  sg13_lv_nmos w=9.6u l=0.13u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u
XSD5    VDD      TRIMB5   TAIL5   VSS  sg13_lv_nmos w=9.6u l=0.13u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u

* complement inverters, minimum size for a static steering gate
XIP0    TRIMB0   TRIM0    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIN0    TRIMB0   TRIM0    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIP1    TRIMB1   TRIM1    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIN1    TRIMB1   TRIM1    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIP2    TRIMB2   TRIM2    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIN2    TRIMB2   TRIM2    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIP3    TRIMB3   TRIM3    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIN3    TRIMB3   TRIM3    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIP4    TRIMB4   TRIM4    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIN4    TRIMB4   TRIM4    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIP5    TRIMB5   TRIM5    VDD     VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIN5    TRIMB5   TRIM5    VSS     VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* summing mirror, 2u long against channel-length modulation
* The output is twice the input, for a master current near 27 uA at trim 25.
XPS     PSUM     PSUM     VDD     VDD  sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPO     VNM      PSUM     VDD     VDD  sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* VNM diode, eleven code DAC unit fingers
* Eleven rather than ten so that the base copies the diode 1:1.
XMN     VNM      VNM      VSS     VSS  sg13_lv_nmos w=22u l=4u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u

.ends trim_dac
