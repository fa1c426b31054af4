# timing of the routed block with one library corner loaded
set corner $::env(SINC3_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(SINC3_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "corner $corner"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# size without fillers
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
set die [$block getDieArea]
puts [format "cells %d area %.1f" $cells $area]
puts [format "die %.2f %.2f" [expr { double([$die dx]) / $dbu }] [expr { double([$die dy]) / $dbu }]]
