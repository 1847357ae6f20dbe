# cahow_ctrl sign-off timing at one corner

foreach name {CTRL_LIB CTRL_ODB CTRL_SPEF CTRL_SDC} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} {
    puts "error: $name names no file"
    exit 1
  }
}

# load one corner with the routed parasitics
read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)

# every endpoint's worst setup and hold, derated by the SDC
puts "== setup"
report_checks -path_delay max -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4
puts "== hold"
report_checks -path_delay min -format end -group_path_count 1000 -endpoint_path_count 1 -digits 4

# design rule checks against Liberty's limits
puts "== checks"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"

# antenna rules on the routed nets
puts "== antenna"
check_antennas

# cells without fill, and the die
puts "== design"
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set cells 0
set flip_flops 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr cells
  if {[string match sg13g2_*df* [$master getName]]} {
    incr flip_flops
  }
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
puts "cells $cells"
puts "flip_flops $flip_flops"
puts [format "cell_area_um2 %.3f" $cell_area]
puts [format "die_width_um %.3f" [expr {[$die dx] / $micron}]]
puts [format "die_height_um %.3f" [expr {[$die dy] / $micron}]]
puts "== end"
