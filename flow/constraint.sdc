# sinc3 at the modulator clock
current_design sinc3

set clk_period 488.281
create_clock -name clk -period $clk_period [get_ports clk]

# din follows the modulator clock's rising edge, which is our falling edge, within a few ns
set_input_delay -clock clk -clock_fall -max 10 [get_ports din]
set_input_delay -clock clk -clock_fall -min 0 [get_ports din]

# rst_n is asynchronous and goes through the reset synchronizer
set_false_path -from [get_ports rst_n]

set_output_delay -clock clk [expr $clk_period * 0.2] [get_ports {dout[*] valid}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}
