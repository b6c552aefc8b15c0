* ----------------------------------------------------------------
* starve_diode.spice
* VSTARVE diode and bias line decoupling
* ----------------------------------------------------------------

.subckt starve_diode VDD VSTARVE

* output diode, 0.55 of a starving device
* The ratio of 1.83 sets the cell current at each trim, so that trim 0 at
* ff_hot and trim 63 at ss_cold both bracket the calibration target with
* the ring overhead of the re-armed chain (design note 32).
XPD     VSTARVE  VSTARVE  VDD     VDD  sg13_lv_pmos w=34.1u l=0.7u ng=4 as=8.69p ad=5.79p ps=52.51u pd=34.1u

* decoupling to VDD, about 10.5 pF in inversion
XDC0    VDD      VSTARVE  VDD     VDD  sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XDC1    VDD      VSTARVE  VDD     VDD  sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XDC2    VDD      VSTARVE  VDD     VDD  sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XDC3    VDD      VSTARVE  VDD     VDD  sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XDC4    VDD      VSTARVE  VDD     VDD  sg13_lv_pmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

.ends starve_diode
