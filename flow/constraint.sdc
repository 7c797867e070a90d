current_design trim

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pad ring and board
set pad_inputs [get_ports {rst_n force_en force_code[*]}]
set_input_delay -clock clk -max 20 $pad_inputs
set_input_delay -clock clk -min 1 $pad_inputs
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# hit and trim_start change at any time and meet two synchroniser stages, so only their wire is bounded
set async_inputs [get_ports {hit trim_start}]
set_input_delay -clock clk 0 $async_inputs
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
