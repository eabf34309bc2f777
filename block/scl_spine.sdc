# scl_spine.sdc -- written by block/netlist.tcl from spec block sdc/derate/limits; do not edit.
# A virtual clock: the block is combinational; bias ports VBN/VBP carry no timing.
create_clock -name vclk -period 5000.0
set_input_delay 0.0 -clock vclk [get_ports {IN_P IN_N}]
set_output_delay 0.0 -clock vclk [get_ports {OUT0_P OUT0_N OUT1_P OUT1_N OUT2_P OUT2_N OUT3_P OUT3_N}]
set_input_transition 80.0 [get_ports {IN_P IN_N}]
set_load 0.002 [get_ports {OUT0_P OUT0_N OUT1_P OUT1_N OUT2_P OUT2_N OUT3_P OUT3_N}]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 20480.0 [current_design]
set_max_capacitance 0.032 [current_design]
set_max_fanout 8 [current_design]
