current_design receive_slice

set word_period 12.8
set bit_period 6.4
# The 1:2 takes the odd group on whichever edge of the even clock comes 4.0 ns or more after the odd
# edge at the odd offset that reads the words; the flop on the other edge is then not read.
set odd_capture 4.0
set io_fraction 0.2

# clocks
create_clock -name word_clock -period $word_period [get_ports word_clock]
create_clock -name even_clock -period $bit_period [get_ports even_clock]
create_clock -name odd_clock -period $bit_period [get_ports odd_clock]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The bit's divided clocks and the word clock come from one ring at phases that the dividers' start states
# set, so their crossings are held to the delay their design allows and are not checked for hold.
set_max_delay -ignore_clock_latency $odd_capture -from [get_clocks odd_clock] -to [get_clocks even_clock]
set_max_delay -ignore_clock_latency $bit_period -from [get_clocks even_clock] -to [get_clocks word_clock]
set_max_delay -ignore_clock_latency $bit_period -from [get_clocks word_clock] -to [get_clocks {even_clock odd_clock}]
set_false_path -hold -from [get_clocks odd_clock] -to [get_clocks even_clock]
set_false_path -hold -from [get_clocks even_clock] -to [get_clocks word_clock]
set_false_path -hold -from [get_clocks word_clock] -to [get_clocks {even_clock odd_clock}]

# asynchronous reset, synchronised inside
set_false_path -from [get_ports reset]

# decisions
set_input_delay [expr {$bit_period * $io_fraction}] -clock even_clock [get_ports {even_data[*]}]
set_input_delay [expr {$bit_period * $io_fraction}] -clock odd_clock [get_ports {odd_data[*]}]

# control block's ports
set word_inputs [get_ports {command[*] start abort frame_phase[*] buffer_restart buffer_advance word_delay[*] host_write
  host_pair[*] host_delay[*] host_reference_even[*] host_reference_odd[*]}]
set word_outputs [get_ports {done failed marker_phase[*] odd_offset[*] framing[*] aligned[*] mismatches[*]
  violations_even[*] violations_odd[*] pair[*] delay[*] reference_even[*] reference_odd[*]}]
set_input_delay [expr {$word_period * $io_fraction}] -clock word_clock $word_inputs
set_output_delay [expr {$word_period * $io_fraction}] -clock word_clock $word_outputs

# 5 % derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
