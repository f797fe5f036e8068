# One corner's Liberty is loaded at a time, so no figure of the other corner can enter its slack.
set results $::env(APULSE_RESULTS)
set out $::env(APULSE_REPORT)
foreach library $::env(APULSE_LIBRARIES) {
  read_liberty $library
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(APULSE_SDC)

proc worst {side values} {
  if {![llength $values]} { return none }
  return [format %.4f [tcl::mathfunc::$side {*}$values]]
}

set report [open $out w]
puts $report "corner $::env(APULSE_CORNER)"
close $report
report_worst_slack -max -digits 4 >> $out
report_worst_slack -min -digits 4 >> $out
set report [open $out a]
puts $report "antenna nets [check_antennas]"
puts $report "ports [llength [[ord::get_db_block] getBTerms]]"
set block [ord::get_db_block]
set micron [[$block getTech] getDbUnitsPerMicron]
set logic 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {![regexp {fill|tap|decap} [$master getName]]} {
    incr logic
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  }
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
puts $report "logic cells $logic"
puts $report [format "logic area %.1f um2 in a core of %.1f um2" $area $core_area]

# word-clock ports, in ns from the mean register clock arrival
proc figure {pin property} {
  set value [get_property $pin $property]
  if {[string match -nocase *inf* $value]} { return "" }
  return $value
}
set mean [mean_clock_arrival word_clock]
set period [get_property [get_clocks word_clock] period]
puts $report [format "word clock period %.4f mean arrival %.4f" $period $mean]
foreach name [lsort -dictionary [dict keys [dict get $::budgeted output]]] {
  set pin [sta::get_port_pin [get_ports $name]]
  set latest {}
  set earliest {}
  foreach edge {rise fall} {
    if {[set time [figure $pin arrival_max_$edge]] ne ""} { lappend latest [expr {$time - $mean}] }
    if {[set time [figure $pin arrival_min_$edge]] ne ""} { lappend earliest [expr {$time - $mean}] }
  }
  puts $report [format "output %s latest %s earliest %s" $name [worst max $latest] [worst min $earliest]]
}
# A need is the time from the port to capture, setup or hold, that the input's own arrival and slack leave.
foreach name [lsort -dictionary [dict keys [dict get $::budgeted input]]] {
  set pin [sta::get_port_pin [get_ports $name]]
  set setup {}
  set hold {}
  foreach edge {rise fall} {
    set time [figure $pin arrival_max_$edge]
    set slack [figure $pin slack_max_$edge]
    if {$time ne "" && $slack ne ""} { lappend setup [expr {$period - $slack - ($time - $mean)}] }
    set time [figure $pin arrival_min_$edge]
    set slack [figure $pin slack_min_$edge]
    if {$time ne "" && $slack ne ""} { lappend hold [expr {$time - $slack - $mean}] }
  }
  puts $report [format "input %s setup %s hold %s" $name [worst max $setup] [worst max $hold]]
}
close $report
