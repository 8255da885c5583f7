current_design salquad_ctrl

# control clock, 10 MHz
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# the pins of the IP see a fifth of the period outside the block
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# 5 % on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95
