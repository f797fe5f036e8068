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
set logic 0
foreach instance [[ord::get_db_block] getInsts] {
  if {![regexp {fill|tap|decap} [[$instance getMaster] getName]]} {
    incr logic
  }
}
puts $report "logic cells $logic"
close $report
report_design_area >> $out
