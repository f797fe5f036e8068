# the block's ports in direction, less (or with keep, only) the buses and ports named
proc block_ports {direction named {keep 0}} {
  set found {}
  foreach port [get_ports *] {
    if {[get_property $port direction] ne $direction} continue
    regexp {^([^\[]*)} [get_name $port] -> bus
    if {($bus in $named) == $keep} { lappend found $port }
  }
  return $found
}

set ::budgeted {input {} output {}}

# Each port's delay outside its block is the table's figure where the generated table holds it, and
# otherwise share of the period, both counted from the mean register clock arrival in outside.
proc budget_ports {block direction ports outside period share} {
  set default [expr {$period * $share}]
  foreach port $ports {
    set name [get_name $port]
    if {[dict exists $::port_delays $block $direction $name]} {
      lassign [dict get $::port_delays $block $direction $name] latest earliest
    } else {
      lassign [list $default $default] latest earliest
    }
    set_${direction}_delay {*}$outside -max $latest $port
    set_${direction}_delay {*}$outside -min $earliest $port
    dict set ::budgeted $direction $name 1
  }
}
