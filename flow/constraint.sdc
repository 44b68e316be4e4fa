current_design sequencer

set period 25.0
set io_delay 5.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# hit is asynchronous and clocks the capture flop, whose data input is a constant
create_clock -name hit -period $period [get_ports hit]

# captured enters the clk domain through a two-flop synchroniser, so the crossing is not timed
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks hit]

set data_inputs [get_ports {rst_n start n_strobes[*]}]
set_input_delay $io_delay -clock clk $data_inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
