# Wake-up sequencer, CLK at 5.12 MHz
current_design wake_sequencer

set period 195.3125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# outputs into the analog core, which needs them a fifth of a period before the next edge
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports {rst valid}]
set_output_delay -clock clk -min 0 [get_ports {rst valid}]

# PD is asynchronous. It clears every flop and its release is synchronised in two flops, and
# the other flops hold their cleared values until the synchroniser output rises, so the clear
# needs only a bound, not a recovery or removal check against CLK.
set_max_delay -ignore_clock_latency -from [get_ports pd] 10
set_false_path -hold -from [get_ports pd]

# 5 % derate on cell and net delays, for the flow and for the timing at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
