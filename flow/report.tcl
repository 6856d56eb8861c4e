set report [open $::env(REPORTS_DIR)/6_gincolt.rpt w]

proc worst_slack { corner delay } {
  set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack]
  if { [llength $ends] == 0 } {
    return none
  }
  return [sta::format_time [[lindex $ends 0] slack] 4]
}

foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  puts $report "setup slack [worst_slack $corner max]"
  puts $report "hold slack [worst_slack $corner min]"
}

set drc [open $::env(REPORTS_DIR)/5_route_drc.rpt r]
set markers [regexp -all -line {^\s*violation type:} [read $drc]]
close $drc
puts $report "route drc violations $markers"
puts $report "antenna violations [check_antennas]"

set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if { ![regexp {__(fill|decap|tapvpwrvgnd)} [[$inst getMaster] getName]] } {
    incr cells
  }
}
puts $report "cells $cells"
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts $report "core area [format %.1f [expr { [$core dx] * [$core dy] / double($micron * $micron) }]]"
close $report
