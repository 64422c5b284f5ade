# LOAD
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# CONSTRAIN
set ::clock_tree_built 1
source $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# CHECK
if {![check_setup -verbose]} {
  error "check_setup found unconstrained or unclocked paths"
}

# REPORT
set corner $::env(TIMING_CORNER)
set reports $::env(TIMING_REPORTS)
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $reports/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $reports/${corner}_hold.rpt

proc figure {slack} {
  if {abs($slack) > 1e6} { error "no timed path" }
  return [format %.3f $slack]
}

# A path end is freed by the next search, so its slack is read at once.
set spin_paths [find_timing_paths -path_delay max -from [get_ports {spins[*]}]]
if {![llength $spin_paths]} { error "no timed path from the spins" }
set spin_slack [figure [get_property [lindex $spin_paths 0] slack]]

puts "setup_slack_ns = [figure [worst_slack -max]]"
puts "hold_slack_ns = [figure [worst_slack -min]]"
puts "spins_setup_slack_ns = $spin_slack"

# RECORD
set block [ord::get_db_block]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE" || [sta::find_liberty_cell [$master getName]] eq ""} continue
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set core [$block getCoreArea]
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f $cell_area]"
puts "core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]"
