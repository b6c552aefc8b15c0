* ----------------------------------------------------------------
* starve_diode.spice
* VSTARVE diode and bias line decoupling
* ----------------------------------------------------------------

.subckt starve_diode VDD VSTARVE

* output diode, half a starving device
XPD     VSTARVE  VSTARVE  VDD     VDD  sg13_lv_pmos w=24u l=0.7u ng=4 as=6.12p ad=4.08p ps=37.36u pd=24u

* decoupling to VDD, about 10.5 pF in inversion
XDC0    VDD      VSTARVE  VDD     VDD  sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XDC1    VDD      VSTARVE  VDD     VDD  sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XDC2    VDD      VSTARVE  VDD     VDD  sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XDC3    VDD      VSTARVE  VDD     VDD  sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XDC4    VDD      VSTARVE  VDD     VDD  sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

.ends starve_diode
