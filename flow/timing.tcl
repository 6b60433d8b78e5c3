# SESSION
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(CTRL_SDC)
check_setup -verbose

# SLACK PER CORNER
set setup {}
set hold {}
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -fields {slew capacitance} -digits 3
  report_checks -path_delay min -scenes $corner -fields {slew capacitance} -digits 3
  set corner_setup [sta::worst_slack -max -scene $corner]
  set corner_hold [sta::worst_slack -min -scene $corner]
  puts [format "corner %s: setup slack %.3f ns, hold slack %.3f ns" $corner $corner_setup $corner_hold]
  lappend setup $corner_setup
  lappend hold $corner_hold
}
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]

# SIZE
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set logic 0
set fill 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] isFiller]} { incr fill } else { incr logic }
}
set core [$block getCoreArea]
set die [$block getDieArea]
set width [expr {[$core dx] / double($micron)}]
set height [expr {[$core dy] / double($micron)}]
puts "cells: $logic standard cells, $fill fill cells"
puts [format "core area: %.2f um x %.2f um = %.0f um2 (die %.2f um x %.2f um)" $width $height \
  [expr {$width * $height}] [expr {[$die dx] / double($micron)}] [expr {[$die dy] / double($micron)}]]
