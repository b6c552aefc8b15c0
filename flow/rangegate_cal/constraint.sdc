# ----------------------------------------------------------------
# constraint.sdc
# Clocks and interface timing of the trim search
# ----------------------------------------------------------------

current_design rangegate_cal

# ---------------------------------------------------------------- clocks
create_clock -name clk_ref  -period 20.0 [get_ports clk_ref]
# The fastest ring the search can reach is trim 63 at ff_hot, 2.145 ns from
# the model's law with the ff_hot parameters (delay 1.899 ns at code 0 plus
# overhead 0.246 ns). ring_clk is set 11% below it to cover four sigma of
# the 1.2% delay mismatch and the model's 3% agreement limit.
create_clock -name ring_clk -period 1.9  [get_ports ring_clk]

# The window crosses into the ring domain through two flip-flops, and the
# counts are read one reference cycle after the window closes.
set_clock_groups -asynchronous -group {clk_ref} -group {ring_clk}

# ---------------------------------------------------------------- interface
# rst_n and cal_req are asynchronous and enter through two flip-flops each.
set_input_delay  4.0 -clock clk_ref [get_ports {rst_n cal_req code_in[*]}]
set_output_delay 4.0 -clock clk_ref [get_ports {trim[*] ring_en dac_code[*] cal_done}]
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
