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

set report [open $out w]
puts $report "corner $::env(APULSE_CORNER)"
close $report
report_worst_slack -max -digits 4 >> $out
report_worst_slack -min -digits 4 >> $out
set report [open $out a]
puts $report "antenna nets [check_antennas]"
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
close $report
