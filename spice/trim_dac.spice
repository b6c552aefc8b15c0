* ----------------------------------------------------------------
* trim_dac.spice
* Six-bit ratio trim of the master current
* ----------------------------------------------------------------

.subckt trim_dac VDD VSS VNC VNT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VNM

* The PMOS ratio mirror takes 252 - t unit fingers into its diode and
* 188 + t into its output, so I(VNM) = 2.8 IREF (188 + t) / (252 - t).
* Each trim bit moves the same fingers out of one side and into the other.
* TRIM2 to TRIM0 are binary, TRIM5 to TRIM3 drive seven thermometer
* segments of eight fingers, so no code step swaps more than 15 fingers.

* ---------------------------------------------------------------- input copy
* 2.8 times IREF, 14 fingers against the bias mirror's five
XNO    NCAS     VNT     VSS      VSS  sg13_lv_nmos w=56u    l=2u    ng=14  as=11.84p  ad=10.64p  ps=69.92u   pd=61.32u
* cascode on the bias mirror's pin, drain held at VNT
XNC    VPT      VNC     NCAS     VSS  sg13_lv_nmos w=28u    l=0.5u  ng=14  as=5.92p   ad=5.32p   ps=37.92u   pd=33.32u

* ---------------------------------------------------------------- cascode bias
* 2 uA from one input finger into a long diode. The unit drains sit one
* cascode gate drop above VPC, at least 0.09 V above saturation at
* 1.08 V and -20 C.
XNB    VPC      VNT     VSS      VSS  sg13_lv_nmos w=4u     l=2u    ng=1   as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u
XPB    VPC      VPC     VDD      VDD  sg13_lv_pmos w=0.5u   l=3u    ng=1   as=0.17p   ad=0.17p   ps=1.68u    pd=1.68u

* ---------------------------------------------------------------- cascodes
* Wide and short for weak inversion. At the fast corners the diode-side
* cascode runs in triode while the output side stays in saturation, and
* the steps do not depend on it.
XCI    VPT      VPC     SUM_IN   VDD  sg13_lv_pmos w=20u    l=0.5u  ng=4   as=5.3p    ad=3.8p    ps=32.12u   pd=21.52u
XCO    VNM      VPC     SUM_OUT  VDD  sg13_lv_pmos w=20u    l=0.5u  ng=4   as=5.3p    ad=3.8p    ps=32.12u   pd=21.52u

* ---------------------------------------------------------------- ratio mirror, diode side
* unit finger 0.5u by 4u, about 120 nA and 2% current sigma
* fixed 189 fingers, switch always on for the same drop
XMIF   IN_F     VPT     VDD      VDD  sg13_lv_pmos w=94.5u  l=4u    ng=189 as=18.03p  ad=18.03p  ps=167.12u  pd=167.12u
XSIF   SUM_IN   VSS     IN_F     VDD  sg13_lv_pmos w=28.8u  l=0.13u ng=24  as=5.832p  ad=5.472p  ps=40.92u   pd=37.92u

* binary bits, fingers on while the bit is low
* switch 0.15u a finger so every finger sees the same drop
XMI0   IN0      VPT     VDD      VDD  sg13_lv_pmos w=0.5u   l=4u    ng=1   as=0.17p   ad=0.17p   ps=1.68u    pd=1.68u
XSI0   SUM_IN   TRIM0   IN0      VDD  sg13_lv_pmos w=0.15u  l=0.13u ng=1   as=0.051p  ad=0.051p  ps=0.98u    pd=0.98u
XMI1   IN1      VPT     VDD      VDD  sg13_lv_pmos w=1u     l=4u    ng=2   as=0.34p   ad=0.19p   ps=3.36u    pd=1.76u
XSI1   SUM_IN   TRIM1   IN1      VDD  sg13_lv_pmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XMI2   IN2      VPT     VDD      VDD  sg13_lv_pmos w=2u     l=4u    ng=4   as=0.53p   ad=0.38p   ps=5.12u    pd=3.52u
XSI2   SUM_IN   TRIM2   IN2      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u

* thermometer segments, eight fingers each
XMIS1  IN_S1    VPT     VDD      VDD  sg13_lv_pmos w=4u     l=4u    ng=8   as=0.91p   ad=0.76p   ps=8.64u    pd=7.04u
XSIS1  SUM_IN   SEG1    IN_S1    VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1   as=0.408p  ad=0.408p  ps=3.08u    pd=3.08u
XMIS2  IN_S2    VPT     VDD      VDD  sg13_lv_pmos w=4u     l=4u    ng=8   as=0.91p   ad=0.76p   ps=8.64u    pd=7.04u
XSIS2  SUM_IN   SEG2    IN_S2    VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1   as=0.408p  ad=0.408p  ps=3.08u    pd=3.08u
XMIS3  IN_S3    VPT     VDD      VDD  sg13_lv_pmos w=4u     l=4u    ng=8   as=0.91p   ad=0.76p   ps=8.64u    pd=7.04u
XSIS3  SUM_IN   SEG3    IN_S3    VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1   as=0.408p  ad=0.408p  ps=3.08u    pd=3.08u
XMIS4  IN_S4    VPT     VDD      VDD  sg13_lv_pmos w=4u     l=4u    ng=8   as=0.91p   ad=0.76p   ps=8.64u    pd=7.04u
XSIS4  SUM_IN   TRIM5   IN_S4    VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1   as=0.408p  ad=0.408p  ps=3.08u    pd=3.08u
XMIS5  IN_S5    VPT     VDD      VDD  sg13_lv_pmos w=4u     l=4u    ng=8   as=0.91p   ad=0.76p   ps=8.64u    pd=7.04u
XSIS5  SUM_IN   SEG5    IN_S5    VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1   as=0.408p  ad=0.408p  ps=3.08u    pd=3.08u
XMIS6  IN_S6    VPT     VDD      VDD  sg13_lv_pmos w=4u     l=4u    ng=8   as=0.91p   ad=0.76p   ps=8.64u    pd=7.04u
XSIS6  SUM_IN   SEG6    IN_S6    VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1   as=0.408p  ad=0.408p  ps=3.08u    pd=3.08u
XMIS7  IN_S7    VPT     VDD      VDD  sg13_lv_pmos w=4u     l=4u    ng=8   as=0.91p   ad=0.76p   ps=8.64u    pd=7.04u
XSIS7  SUM_IN   SEG7    IN_S7    VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1   as=0.408p  ad=0.408p  ps=3.08u    pd=3.08u

* ---------------------------------------------------------------- ratio mirror, output side
* fixed 188 fingers, switch always on for the same drop
XMOF   OUT_F    VPT     VDD      VDD  sg13_lv_pmos w=94u    l=4u    ng=188 as=18.01p  ad=17.86p  ps=167.04u  pd=165.44u
XSOF   SUM_OUT  VSS     OUT_F    VDD  sg13_lv_pmos w=28.8u  l=0.13u ng=24  as=5.832p  ad=5.472p  ps=40.92u   pd=37.92u

* binary bits, fingers on while the bit is high
* switch 0.15u a finger so every finger sees the same drop
XMO0   OUT0     VPT     VDD      VDD  sg13_lv_pmos w=0.5u   l=4u    ng=1   as=0.17p   ad=0.17p   ps=1.68u    pd=1.68u
XSO0   SUM_OUT  TRIMB0  OUT0     VDD  sg13_lv_pmos w=0.15u  l=0.13u ng=1   as=0.051p  ad=0.051p  ps=0.98u    pd=0.98u
XMO1   OUT1     VPT     VDD      VDD  sg13_lv_pmos w=1u     l=4u    ng=2   as=0.34p   ad=0.19p   ps=3.36u    pd=1.76u
XSO1   SUM_OUT  TRIMB1  OUT1     VDD  sg13_lv_pmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XMO2   OUT2     VPT     VDD      VDD  sg13_lv_pmos w=2u     l=4u    ng=4   as=0.53p   ad=0.38p   ps=5.12u    pd=3.52u
XSO2   SUM_OUT  TRIMB2  OUT2     VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u

* thermometer segments, eight fingers each
XMOS1  OUT_S1   VPT     VDD      VDD  sg13_lv_pmos w=4u     l=4u    ng=8   as=0.91p   ad=0.76p   ps=8.64u    pd=7.04u
XSOS1  SUM_OUT  SEGB1   OUT_S1   VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1   as=0.408p  ad=0.408p  ps=3.08u    pd=3.08u
XMOS2  OUT_S2   VPT     VDD      VDD  sg13_lv_pmos w=4u     l=4u    ng=8   as=0.91p   ad=0.76p   ps=8.64u    pd=7.04u
XSOS2  SUM_OUT  SEGB2   OUT_S2   VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1   as=0.408p  ad=0.408p  ps=3.08u    pd=3.08u
XMOS3  OUT_S3   VPT     VDD      VDD  sg13_lv_pmos w=4u     l=4u    ng=8   as=0.91p   ad=0.76p   ps=8.64u    pd=7.04u
XSOS3  SUM_OUT  SEGB3   OUT_S3   VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1   as=0.408p  ad=0.408p  ps=3.08u    pd=3.08u
XMOS4  OUT_S4   VPT     VDD      VDD  sg13_lv_pmos w=4u     l=4u    ng=8   as=0.91p   ad=0.76p   ps=8.64u    pd=7.04u
XSOS4  SUM_OUT  SEGB4   OUT_S4   VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1   as=0.408p  ad=0.408p  ps=3.08u    pd=3.08u
XMOS5  OUT_S5   VPT     VDD      VDD  sg13_lv_pmos w=4u     l=4u    ng=8   as=0.91p   ad=0.76p   ps=8.64u    pd=7.04u
XSOS5  SUM_OUT  SEGB5   OUT_S5   VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1   as=0.408p  ad=0.408p  ps=3.08u    pd=3.08u
XMOS6  OUT_S6   VPT     VDD      VDD  sg13_lv_pmos w=4u     l=4u    ng=8   as=0.91p   ad=0.76p   ps=8.64u    pd=7.04u
XSOS6  SUM_OUT  SEGB6   OUT_S6   VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1   as=0.408p  ad=0.408p  ps=3.08u    pd=3.08u
XMOS7  OUT_S7   VPT     VDD      VDD  sg13_lv_pmos w=4u     l=4u    ng=8   as=0.91p   ad=0.76p   ps=8.64u    pd=7.04u
XSOS7  SUM_OUT  SEGB7   OUT_S7   VDD  sg13_lv_pmos w=1.2u   l=0.13u ng=1   as=0.408p  ad=0.408p  ps=3.08u    pd=3.08u

* ---------------------------------------------------------------- thermometer decoder
* minimum static gates, SEGBk low while TRIM5..TRIM3 is at least k
* bit complements
XNT0   TRIMB0   TRIM0   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XPT0   TRIMB0   TRIM0   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XNT1   TRIMB1   TRIM1   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XPT1   TRIMB1   TRIM1   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XNT2   TRIMB2   TRIM2   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XPT2   TRIMB2   TRIM2   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
* segment 1, nor3
XN1A   SEGB1    TRIM5   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XN1B   SEGB1    TRIM4   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XN1C   SEGB1    TRIM3   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XP1A   P1A      TRIM5   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XP1B   P1B      TRIM4   P1A      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XP1C   SEGB1    TRIM3   P1B      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
* segment 2, nor2
XN2A   SEGB2    TRIM5   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XN2B   SEGB2    TRIM4   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XP2A   P2A      TRIM5   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XP2B   SEGB2    TRIM4   P2A      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
* segment 3, aoi21
XN3A   SEGB3    TRIM5   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XN3B   SEGB3    TRIM4   N3B      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XN3C   N3B      TRIM3   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XP3A   P3A      TRIM5   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XP3B   SEGB3    TRIM4   P3A      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XP3C   SEGB3    TRIM3   P3A      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
* segment 4, inverter, SEG4 is TRIM5
XN4A   SEGB4    TRIM5   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XP4A   SEGB4    TRIM5   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
* segment 5, oai21
XN5A   SEGB5    TRIM5   N5A      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XN5B   N5A      TRIM4   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XN5C   N5A      TRIM3   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XP5A   SEGB5    TRIM5   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XP5B   SEGB5    TRIM4   P5B      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XP5C   P5B      TRIM3   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
* segment 6, nand2
XN6A   SEGB6    TRIM5   N6A      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XN6B   N6A      TRIM4   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XP6A   SEGB6    TRIM5   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XP6B   SEGB6    TRIM4   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
* segment 7, nand3
XN7A   SEGB7    TRIM5   N7A      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XN7B   N7A      TRIM4   N7B      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XN7C   N7B      TRIM3   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XP7A   SEGB7    TRIM5   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XP7B   SEGB7    TRIM4   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XP7C   SEGB7    TRIM3   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
* segment outputs
XNS1   SEG1     SEGB1   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XPS1   SEG1     SEGB1   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XNS2   SEG2     SEGB2   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XPS2   SEG2     SEGB2   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XNS3   SEG3     SEGB3   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XPS3   SEG3     SEGB3   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XNS5   SEG5     SEGB5   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XPS5   SEG5     SEGB5   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XNS6   SEG6     SEGB6   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XPS6   SEG6     SEGB6   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u
XNS7   SEG7     SEGB7   VSS      VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1   as=0.102p  ad=0.102p  ps=1.28u    pd=1.28u
XPS7   SEG7     SEGB7   VDD      VDD  sg13_lv_pmos w=0.6u   l=0.13u ng=1   as=0.204p  ad=0.204p  ps=1.88u    pd=1.88u

* ---------------------------------------------------------------- VNM diode
* eleven code DAC unit fingers, so the code DAC base copies it 1:1
XMN    VNM      VNM     VSS      VSS  sg13_lv_nmos w=22u    l=4u    ng=11  as=4.48p   ad=4.48p   ps=28.48u   pd=28.48u

.ends trim_dac
