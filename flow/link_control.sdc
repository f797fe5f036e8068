current_design link_control

set word_period 12.8
set tx_period 6.4
set tx_word_period 12.8
set io_fraction 0.2

# clocks
create_clock -name word_clock -period $word_period [get_ports word_clock]
create_clock -name tx_clock -period $tx_period [get_ports tx_clock]
create_clock -name tx_word_clock -period $tx_word_period [get_ports tx_word_clock]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# the transmit clocks come from the far side's bench, unrelated to the word clock
set_clock_groups -asynchronous -group {tx_clock tx_word_clock} -group word_clock

# asynchronous inputs, each synchronised inside
set_false_path -from [get_ports {reset lag tx_marker}]

# registers and the receive slices' ports
set word_inputs [get_ports {address[*] read write write_data[*] bit_done[*] bit_failed[*] marker_phase[*] odd_offset[*]
  framing[*] aligned[*] mismatches[*] violations_even[*] violations_odd[*] trained_pair[*] trained_delay[*]
  trained_reference_even[*] trained_reference_odd[*]}]
set word_outputs [get_ports {band[*] pair[*] delay[*] reference_even[*] reference_odd[*] marker_request rx_valid
  read_data[*] command[*] step_start abort frame_phase[*] buffer_restart buffer_advance[*] word_delay[*] code_write[*]
  code_pair[*] code_delay[*] code_reference_even[*] code_reference_odd[*]}]
set_input_delay [expr {$word_period * $io_fraction}] -clock word_clock $word_inputs
set_output_delay [expr {$word_period * $io_fraction}] -clock word_clock $word_outputs

# transmit ports
set_input_delay [expr {$tx_word_period * $io_fraction}] -clock tx_word_clock [get_ports {tx_data_enable tx_word[*]}]
set_output_delay [expr {$tx_period * $io_fraction}] -clock tx_clock [get_ports {tx_data[*]}]

# 5 % derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
