current_design densh_seq

set clock_period 62.5
set io_budget [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_transition 0.2 [get_clocks clk]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the modes and the reset come from logic on the same clock, the phases go to
# the kit's buffer cells in front of the level shifters
set_input_delay $io_budget -clock clk [get_ports {rst_n test observe}]
set_output_delay $io_budget -clock clk [all_outputs]
