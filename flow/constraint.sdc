# wake_seq: 125 MHz MAC clock
current_design wake_seq

set period 8.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# MAC's rising-edge flops
set inputs [list [get_ports rst_n] [get_ports pd_req] [get_ports start_req]]
set_input_delay -max 2.0 -clock clk $inputs
set_input_delay -min 0.2 -clock clk $inputs
set_input_transition 0.1 $inputs
set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# front end's inputs
set_load 0.03 [get_ports start]
set_load 0.35 [get_ports pd]
set_load 0.01 [get_ports ready]
