# Self-test constraints

# Test clock, 100 MHz
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The pixel's OUT clocks the Gray counter. Its period is set below the
# shortest dead time at any corner, so that the counter is timed for the
# fastest pulse train the pixel can give.
create_clock -name det -period 4.0 [get_ports det]
set_clock_uncertainty 0.1 [get_clocks det]

# Cross between det and clk only through the Gray code and its synchronizer
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks det]

# Budget the ports against clk
# The hold-off code is static configuration, taken at the start edge.
set_input_delay 2.0 -clock clk [get_ports {rst_n start code[*]}]
set_output_delay 2.0 -clock clk [get_ports {fire count[*] done pass}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {clk det rst_n start code[*]}]
set_load 0.02 [all_outputs]

# Derate every cell and wire by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
