* ----------------------------------------------------------------
* rangegate_logic.spice
* Calibration logic in d_cosim with kit buffers
* ----------------------------------------------------------------

.subckt rangegate_logic VDD VSS CLK_REF RST_N CAL_REQ RING_CLK
+ CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RING_EN
+ DAC_CODE4 DAC_CODE3 DAC_CODE2 DAC_CODE1 DAC_CODE0 CAL_DONE
+ GAIN2 GAIN1 GAIN0

* ---------------------------------------------------------------- clock inputs
XBUF_CLK  CLK_BUF  CLK_REF  VDD VSS sg13g2_buf_1
XBUF_RING RING_BUF RING_CLK VDD VSS sg13g2_buf_1

* ---------------------------------------------------------------- input bridges
ABRIDGE_IN [ CLK_BUF RST_N CAL_REQ RING_BUF CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 ]
+ [ d_clk_ref d_rst_n d_cal_req d_ring_clk d_code4 d_code3 d_code2 d_code1 d_code0 ] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* ---------------------------------------------------------------- logic
* Pins map onto the wrapper's two vectors from the most significant bit down.
ACAL [ d_clk_ref d_rst_n d_cal_req d_ring_clk d_code4 d_code3 d_code2 d_code1 d_code0 ]
+ [ d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ring_en
+   d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_cal_done
+   d_gain2 d_gain1 d_gain0 ] rangegate_cal_vvp
.model rangegate_cal_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/rangegate_logic.vvp"]

* ---------------------------------------------------------------- output bridges
* Edges of 60 ps stand in for a register's output into the kit buffers.
ABRIDGE_OUT [ d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ring_en
+   d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_cal_done
+   d_gain2 d_gain1 d_gain0 ]
+ [ trim5_q trim4_q trim3_q trim2_q trim1_q trim0_q ring_en_q
+   dac4_q dac3_q dac2_q dac1_q dac0_q cal_done_q
+   gain2_q gain1_q gain0_q ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=60p t_fall=60p

* ---------------------------------------------------------------- output buffers
XBUF_TRIM5 TRIM5     trim5_q    VDD VSS sg13g2_buf_2
XBUF_TRIM4 TRIM4     trim4_q    VDD VSS sg13g2_buf_2
XBUF_TRIM3 TRIM3     trim3_q    VDD VSS sg13g2_buf_2
XBUF_TRIM2 TRIM2     trim2_q    VDD VSS sg13g2_buf_2
XBUF_TRIM1 TRIM1     trim1_q    VDD VSS sg13g2_buf_2
XBUF_TRIM0 TRIM0     trim0_q    VDD VSS sg13g2_buf_2
XBUF_EN    RING_EN   ring_en_q  VDD VSS sg13g2_buf_2
XBUF_DAC4  DAC_CODE4 dac4_q     VDD VSS sg13g2_buf_2
XBUF_DAC3  DAC_CODE3 dac3_q     VDD VSS sg13g2_buf_2
XBUF_DAC2  DAC_CODE2 dac2_q     VDD VSS sg13g2_buf_2
XBUF_DAC1  DAC_CODE1 dac1_q     VDD VSS sg13g2_buf_2
XBUF_DAC0  DAC_CODE0 dac0_q     VDD VSS sg13g2_buf_2
XBUF_DONE  CAL_DONE  cal_done_q VDD VSS sg13g2_buf_2
XBUF_GAIN2 GAIN2     gain2_q    VDD VSS sg13g2_buf_2
XBUF_GAIN1 GAIN1     gain1_q    VDD VSS sg13g2_buf_2
XBUF_GAIN0 GAIN0     gain0_q    VDD VSS sg13g2_buf_2

.ends rangegate_logic
