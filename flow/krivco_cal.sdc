current_design krivco_cal

# CLOCK
set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}

# INPUTS
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {floor[*] cmp}]
set_input_transition 0.2 [all_inputs]

# en only resets the flops and is synchronised before use, so its timing is not checked.
set_false_path -from [get_ports en]

# OUTPUTS
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
