###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 25.O000 [get_ports {clk}]
set_clock_uncertainty 0.2500 clk
set_propagated_clock [get_clocks {clk}]
create_clock -name hit -period 25.0000 [get_ports {hit}]
set_propagated_clock [get_clocks {hit}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {clk}]\
 -group [get_clocks {hit}]
set_input_delay 5.0000 -clock [get_clocks {clk}] -add_delay [get_ports {start}]
set_output_delay 5.0000 -clock [get_clocks {clk}] -add_delay [get_ports {busy}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {busy}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
