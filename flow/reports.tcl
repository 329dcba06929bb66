source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# SLACK AT EACH CORNER
# The stock reports take the worst over both corners, so setup is reported at the
# slow corner alone and hold at the fast corner alone.
set report $::env(REPORTS_DIR)/7_corners.rpt
sta::redirect_file_begin $report
report_units

# The derate is copied from the SDC that OpenSTA writes back, as it was applied.
write_sdc -no_timestamp $::env(REPORTS_DIR)/7_corners.sdc
set sdc [open $::env(REPORTS_DIR)/7_corners.sdc]
foreach line [split [read $sdc] "\n"] {
  if {[string match "set_timing_derate*" $line]} { puts $line }
}
close $sdc

report_checks -path_delay max -corner slow -group_path_count 5 -format full_clock_expanded -digits 4
report_checks -path_delay min -corner fast -group_path_count 5 -format full_clock_expanded -digits 4
sta::redirect_file_end

# AREA AND CELL COUNT
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
proc box_area {box micron} {
  expr {double([$box dx]) * [$box dy] / $micron / $micron}
}
set cells 0
set logic_cells 0
set logic_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  incr cells
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
  incr logic_cells
  set logic_area [expr {$logic_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set area [open $::env(WORK_HOME)/pa_seq_area.txt w]
puts $area [format "die_area_um2 = %.2f" [box_area [$block getDieArea] $micron]]
puts $area [format "core_area_um2 = %.2f" [box_area [$block getCoreArea] $micron]]
puts $area [format "cell_area_um2 = %.2f" $logic_area]
puts $area "cells = $cells"
puts $area "cells_without_fill_tap = $logic_cells"
close $area
