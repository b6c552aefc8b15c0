# ----------------------------------------------------------------
# constraint.sdc
# Clocks and interface timing of the trim search
# ----------------------------------------------------------------

current_design rangegate_cal

# ---------------------------------------------------------------- clocks
create_clock -name clk_ref  -period 20.0 [get_ports clk_ref]
# The fastest ring the logic sees is the gain window's, code 31 at ff_hot,
# about 1.13 ns. ring_clk is constrained at 1.0 ns below it.
create_clock -name ring_clk -period 1.0  [get_ports ring_clk]

# The upper bits of each counter change on every other edge of its own at
# most, behind a divide-by-two lowest bit, so their own loop gets two ring
# periods.
foreach counter {rise_counter fall_counter} {
    set upper [get_cells "$counter.upper*"]
    set_multicycle_path 2 -setup -from $upper -to $upper
    set_multicycle_path 1 -hold  -from $upper -to $upper
}

# ---------------------------------------------------------------- crossings
# The window enters the ring domain through two flip-flops per counter.
set_false_path -from [get_clocks clk_ref] -to [get_clocks ring_clk]

# The counts are read at the end of the cycle after the window closes. With
# ring periods of at most about 3.8 ns in a window, the last count lands
# within about 9 ns of that cycle's start, so the count-to-decision paths
# are held to 8 ns of data path. OpenSTA has no -datapath_only, and
# -ignore_clock_latency is its equivalent.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks ring_clk] \
    -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks ring_clk] -to [get_clocks clk_ref]

# ---------------------------------------------------------------- interface
# rst_n and cal_req are asynchronous and enter through two flip-flops each.
set_input_delay  4.0 -clock clk_ref [get_ports {rst_n cal_req code_in[*]}]
set_output_delay 4.0 -clock clk_ref [get_ports {trim[*] ring_en dac_code[*] cal_done gain[*]}]
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
