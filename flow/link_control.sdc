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

# 5 % derate at both corners, set before the clock arrivals are measured
set_timing_derate -early 0.95
set_timing_derate -late 1.05

source /opt/signoff/sdc.tcl
source $::env(APULSE_ROOT)/flow/ports.tcl
source $::env(APULSE_ROOT)/flow/port_delays.tcl

# registers
set outside [at_mean_arrival word_clock]
set registers {address read write write_data read_data}
budget_ports link_control input [block_ports input $registers 1] $outside $word_period $io_fraction
budget_ports link_control output [block_ports output $registers 1] $outside $word_period $io_fraction

# the receive slices' ports, from the other block's reported times
set transmit {tx_clock tx_word_clock tx_marker tx_data_enable tx_word tx_data}
set others [concat word_clock reset lag $registers $transmit]
budget_ports link_control input [block_ports input $others] $outside $word_period $io_fraction
budget_ports link_control output [block_ports output $others] $outside $word_period $io_fraction

# transmit ports
set_input_delay {*}[at_mean_arrival tx_word_clock] [expr {$tx_word_period * $io_fraction}] \
  [get_ports {tx_data_enable tx_word[*]}]
set_output_delay {*}[at_mean_arrival tx_clock] [expr {$tx_period * $io_fraction}] [get_ports {tx_data[*]}]
