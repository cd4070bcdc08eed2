# Wake sequencer constraints: 1 MHz clock, sky130hd
# Units follow the Liberty files: ns and pF.

current_design wake_sequencer

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets, for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The die's digital logic drives the inputs; the outputs drive the channel's kit buffers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n asserts asynchronously, and its release comes from a reset synchroniser on clk
# outside the block, so recovery and removal are timed against clk
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# enable is asynchronous to clk and goes straight into the two-flop synchroniser
set_input_delay -clock clk 0.0 [get_ports enable]
# Asynchronous input: keep a bound on its wire to the synchroniser's first flop, not a clock edge
set_max_delay 10.0 -ignore_clock_latency -from [get_ports enable]
# Asynchronous input: no hold relation with clk; metastability is the synchroniser's job
set_false_path -hold -from [get_ports enable]

# The outputs go to the channel's control buffers, sampled by nothing on clk; a budget
# of a fifth of the period each way keeps them timed
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {sleep isolate hold}]
set_output_delay -clock clk -min 0.0 [get_ports {sleep isolate hold}]
