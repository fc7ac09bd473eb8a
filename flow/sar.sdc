current_design sar

# clock
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# The inputs come through the analog top's kit buffers (buf_1, and the comparator's own buf_2).
# Each output drives one or two kit inverters across the analog top, taken as 20 fF with wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {clk rst_n bias_ok}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports cmp]
set_load 0.02 [all_outputs]

# comparator decision
# cmp is valid at most 30 ns after latch rises, and latch leaves within 5 ns of the falling edge.
# The rising edge that reads cmp then has 15 ns in hand.
set_input_delay -clock clk -clock_fall -max 35.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# asynchronous resets
set_input_delay -clock clk 0.0 [get_ports {rst_n bias_ok}]
# rst_n and bias_ok change at any time, and the two-flop synchroniser takes up their release,
# so removal at its flops is not timed.
set_false_path -hold -from [get_ports {rst_n bias_ok}]

# outputs to the analog blocks
# Each output is held to both clock edges, 45 ns ahead of each, so it must settle within 5 ns
# of whichever edge launches it (sample is launched by both).
set_output_delay -clock clk -max 45.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -clock_fall -max 45.0 -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [all_outputs]
