create_clock -name clk -period 100.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_input_delay 20.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rst_n}]
