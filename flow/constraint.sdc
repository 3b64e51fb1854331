current_design letra_trim_search

# conversion clock, 100 MHz
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set converter_inputs [get_ports {q[*]}]
set converter_outputs [get_ports {trim_mode trim_sign[*] trim_mag[*]}]
set tester_inputs [get_ports {start shift capture load sdi}]
set tester_outputs [get_ports {sdo busy done}]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# converter: Q valid 2.5 ns after the edge, and it may change right at the next one
set_input_delay -clock clk -max 2.5 $converter_inputs
set_input_delay -clock clk -min 0 $converter_inputs

# trim lines settle within 5 ns of the edge, before the converter starts to track
set_output_delay -clock clk -max 5 $converter_outputs
set_output_delay -clock clk -min 0 $converter_outputs

# tester logic on the same clock
set_input_delay -clock clk -max 2 $tester_inputs
set_input_delay -clock clk -min 0 $tester_inputs
set_output_delay -clock clk -max 2 $tester_outputs
set_output_delay -clock clk -min 0 $tester_outputs

# rst_n is released while start, shift, capture and load are low, when no register but the q
# register changes on an edge, and that one is read only cycles later; so the release needs no clock
# relation and only has to reach every register within a period
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
