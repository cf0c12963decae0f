# rodqcc sequencer constraints

current_design rodqcc_sequencer

# Clock at eight times the decision rate
create_clock -name clk -period 6.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
# The inputs come from the array's timing registers on the same clock, and
# every phase output drives the buffer of one phase line.
set inputs [get_ports {rst_n enable}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_load 0.01 $outputs

# Budget the ports
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
