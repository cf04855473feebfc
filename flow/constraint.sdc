# Piquad chip sequencer: 100 MHz control clock, ports, 5% derate

current_design piquad_ctrl

set clock_period 10.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.0 [current_design]

# Ports
# The codes and hold come from the chip's registers on clk, and pd, lo_run and sel are taken by
# the elements on clk too, so every port gets 20% of the period each way. wake and rst_n get
# the same budget although they are asynchronous: wake is sampled by two flip-flops and rst_n
# is released on a clock edge, so the budget only keeps their wires short.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -clock clk -max [expr 0.2 * $clock_period] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr 0.2 * $clock_period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
