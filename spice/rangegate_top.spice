* ----------------------------------------------------------------
* rangegate_top.spice
* Range gate with its calibration logic
* ----------------------------------------------------------------
.subckt rangegate_top VDD VSS IREF TRIG CLK_REF RST_N CAL_REQ
+ CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 OUT CAL_DONE

XCORE VDD VSS IREF TRIG TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DAC_CODE4 DAC_CODE3 DAC_CODE2 DAC_CODE1 DAC_CODE0 GAIN2 GAIN1 GAIN0 RING_EN RING_CLK OUT rangegate_core

XLOGIC VDD VSS CLK_REF RST_N CAL_REQ RING_CLK CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RING_EN
+ DAC_CODE4 DAC_CODE3 DAC_CODE2 DAC_CODE1 DAC_CODE0 CAL_DONE GAIN2 GAIN1 GAIN0 rangegate_logic
.ends rangegate_top
