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

# 5 % derate at both corners, set before the clock arrivals are measured
set_timing_derate -early 0.95
set_timing_derate -late 1.05

source /opt/signoff/sdc.tcl
source $::env(APULSE_ROOT)/flow/ports.tcl
source $::env(APULSE_ROOT)/flow/port_delays.tcl

# decisions
foreach {clock bus} {even_clock even_data odd_clock odd_data} {
  set delay [expr {$bit_period * $io_fraction}]
  set_input_delay {*}[at_mean_arrival $clock] $delay [get_ports "$bus\[*\]"]
}

# the control block's ports, from the other block's reported times
set outside [at_mean_arrival word_clock]
set others {word_clock even_clock odd_clock reset even_data odd_data}
budget_ports receive_slice input [block_ports input $others] $outside $word_period $io_fraction
budget_ports receive_slice output [block_ports output $others] $outside $word_period $io_fraction
