current_design link_logic

set word_period 12.8
set bit_period 6.4
set tx_period 6.4
set tx_word_period 12.8
# the odd group is taken on the even clock at least half a slicer period after its own edge
set half_slicer_period 0.8
set bits 16
set io_fraction 0.2

# clocks
create_clock -name word_clock -period $word_period [get_ports word_clock]
create_clock -name tx_clock -period $tx_period [get_ports tx_clock]
create_clock -name tx_word_clock -period $tx_word_period [get_ports tx_word_clock]
set bit_clocks {}
for {set b 0} {$b < $bits} {incr b} {
  create_clock -name even$b -period $bit_period [get_ports "even_clock\[$b\]"]
  create_clock -name odd$b -period $bit_period [get_ports "odd_clock\[$b\]"]
  lappend bit_clocks even$b odd$b
}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# the transmit clocks come from the far side's bench, unrelated to the receive clocks
set_clock_groups -asynchronous -group {tx_clock tx_word_clock} -group [concat word_clock $bit_clocks]

# Each bit's divided clocks and the word clock come from one ring at phases that the dividers' start states
# set, so their crossings are held to the delay their design allows and are not checked for hold.
for {set b 0} {$b < $bits} {incr b} {
  set_max_delay -ignore_clock_latency $half_slicer_period -from [get_clocks odd$b] -to [get_clocks even$b]
  set_max_delay -ignore_clock_latency $bit_period -from [get_clocks even$b] -to [get_clocks word_clock]
  set_max_delay -ignore_clock_latency $bit_period -from [get_clocks word_clock] -to [get_clocks "even$b odd$b"]
  set_false_path -hold -from [get_clocks odd$b] -to [get_clocks even$b]
  set_false_path -hold -from [get_clocks even$b] -to [get_clocks word_clock]
  set_false_path -hold -from [get_clocks word_clock] -to [get_clocks "even$b odd$b"]
}

# asynchronous inputs, each synchronised inside
set_false_path -from [get_ports {reset lag tx_marker}]

# receive ports
for {set b 0} {$b < $bits} {incr b} {
  set low [expr {4 * $b}]
  set high [expr {4 * $b + 3}]
  for {set k $low} {$k <= $high} {incr k} {
    set_input_delay [expr {$bit_period * $io_fraction}] -clock even$b [get_ports "even_data\[$k\]"]
    set_input_delay [expr {$bit_period * $io_fraction}] -clock odd$b [get_ports "odd_data\[$k\]"]
  }
}
set word_inputs [get_ports {address[*] read write write_data[*]}]
set word_outputs [get_ports {band[*] pair[*] delay[*] reference_even[*] reference_odd[*] marker_request rx_word[*] rx_valid read_data[*]}]
set_input_delay [expr {$word_period * $io_fraction}] -clock word_clock $word_inputs
set_output_delay [expr {$word_period * $io_fraction}] -clock word_clock $word_outputs

# transmit ports
set_input_delay [expr {$tx_word_period * $io_fraction}] -clock tx_word_clock [get_ports {tx_data_enable tx_word[*]}]
set_output_delay [expr {$tx_period * $io_fraction}] -clock tx_clock [get_ports {tx_data[*]}]

# 5 % derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
