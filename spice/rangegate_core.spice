* ----------------------------------------------------------------
* rangegate_core.spice
* Analog core of the range-gate delay generator
* ----------------------------------------------------------------
.subckt rangegate_core VDD VSS IREF TRIG TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CODE4 CODE3 CODE2 CODE1 CODE0 GAIN2 GAIN1 GAIN0 RING_EN RING_CLK OUT

* ---------------------------------------------------------------- bias path
XBIAS  VDD VSS IREF VNT bias_mirror
XTRIM  VDD VSS IREF VNT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VNM trim_dac
XCODE  VDD VSS VNM CODE4 CODE3 CODE2 CODE1 CODE0 VSTARVE code_dac
XGAIN  VDD VSS VNM CODE4 CODE3 CODE2 CODE1 CODE0 GAIN2 GAIN1 GAIN0 VSTARVE gain_dac
XDIODE VDD VSTARVE starve_diode

* ---------------------------------------------------------------- starved cells of chain and ring
* One drawn block. The chain's first cell is re-armed by the trigger, as
* the ring's first cell is by PULSE, so that both see the same MID restore
* charge when their ramp starts.
XQUAD  VDD VSS VSTARVE IN_B MID_DLY DLY RIN_B A_OUT B_OUT PULSE
+ A_FIRE B_FIRE FIRE1 FIRE2 TRIG starved_quad

* ---------------------------------------------------------------- delay chain
XIN    VDD VSS TRIG IN_B in_buffer
XOUT   VDD VSS DLY OUT out_buffer

* Load the chain's cells as the ring's are loaded: each trip flag with a
* copy of a one-shot input, the first output with a copy of the clock
* tap's first stage.
XMFN1 FLAG1 FIRE1   VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMFP1 FLAG1 FIRE1   VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMFN2 FLAG2 FIRE2   VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMFP2 FLAG2 FIRE2   VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMTN  TAP   MID_DLY VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTP  TAP   MID_DLY VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- replica ring
XINB   VDD VSS PULSE RIN_B in_buffer
XOUTB  VDD VSS B_OUT X out_buffer
XCX    X VSS cap_cmim w=6.26u l=6.26u
* The MIM is the 60 fF output load, so the buffer copy loads cell B as
* the chain's buffer loads its second cell.

* Re-arm from the second cell's trip flag, not from its output. The
* restoring stages and the buffer then overlap the re-arm and come off
* the overhead, which calibration cannot follow over corners.
XSHOT  VDD VSS B_FIRE A_FIRE RING_EN PULSE ring_oneshot

* clock tap after the first cell, small so that it barely loads A_OUT,
* sized to drive one kit buffer input
XMTN1 RTAP     A_OUT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTP1 RTAP     A_OUT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTN2 RING_CLK RTAP  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTP2 RING_CLK RTAP  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- estimated wire loads
* Metal routing between blocks, about 0.2 fF/um, estimated from the
* floorplan. Wires inside the drawn blocks come from their extraction.
CW_VNT      VNT      VSS 10f
CW_VNM      VNM      VSS 15f
CW_VSTARVE  VSTARVE  VSS 40f
CW_IN_B     IN_B     VSS 5f
CW_RIN_B    RIN_B    VSS 5f
CW_DLY      DLY      VSS 5f
CW_B_OUT    B_OUT    VSS 5f
CW_PULSE    PULSE    VSS 5f
CW_A_FIRE   A_FIRE   VSS 5f
CW_B_FIRE   B_FIRE   VSS 5f
CW_FIRE1    FIRE1    VSS 5f
CW_FIRE2    FIRE2    VSS 5f
CW_MID_DLY  MID_DLY  VSS 5f
CW_A_OUT    A_OUT    VSS 5f
CW_RING_CLK RING_CLK VSS 10f
CW_OUT      OUT      VSS 10f
.ends rangegate_core
