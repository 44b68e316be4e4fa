current_design sequencer
create_clock -name hit -period 12.5000 [get_ports {hit}]
create_clock -name clk -period 30.0000 [get_ports {clk}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {clk}]\
 -group [get_clocks {hit}]
set_timing_derate -late 1.0600
set_timing_derate -early 0.9600
