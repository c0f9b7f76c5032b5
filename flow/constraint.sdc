# bobgrad sequencer constraints

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# array lines
# Each line feeds the drivers' inverters along one edge of the array, about
# 50 fF with its wire. The array settles its switches within the first tenth
# of the period, so the lines must be out 100 ns after the edge.
set array_lines [get_ports {axis integrate reset sample_h sample_v strobe clear}]
set_load 0.05 $array_lines
set_output_delay -clock clk -max 100 $array_lines
set_output_delay -clock clk -min 0 $array_lines

# asynchronous inputs
# shutter enters through the two-flop synchroniser and rst_n clears the flops
# at any time, so neither has a clock relation. A short bound keeps their
# wires direct and removes the hold and removal checks.
set asynchronous_inputs [get_ports {shutter rst_n}]
set_input_delay -clock clk 0 $asynchronous_inputs
set_max_delay 10 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
