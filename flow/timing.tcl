# SESSION
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(CTRL_SDC)
if {![check_setup -verbose]} {
  error "check_setup found unclocked, unconstrained or looped paths"
}

# SLACK PER CORNER
set setup {}
set hold {}
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -fields {slew capacitance} -digits 3
  report_checks -path_delay min -scenes $corner -fields {slew capacitance} -digits 3
  set corner_setup [sta::worst_slack -max -scene $corner]
  set corner_hold [sta::worst_slack -min -scene $corner]
  if {abs($corner_setup) > 1e3 || abs($corner_hold) > 1e3} {
    error "no constrained path at the $corner corner"
  }
  puts [format "corner %s: setup slack %.3f ns, hold slack %.3f ns" $corner $corner_setup $corner_hold]
  lappend setup $corner_setup
  lappend hold $corner_hold
}
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]

# DERATE AS TIMED
# The derate is measured, not echoed: the worst register-to-register setup path at the slow corner
# is timed late and early along the same pins, then again with the derates set to 1.
proc data_pins {} {
  set pins {}
  foreach pin [all_registers -data_pins] {
    if {[get_property $pin lib_pin_name] eq "D"} { lappend pins $pin }
  }
  return $pins
}

proc path_points {side from through to} {
  set path_end [lindex [find_timing_paths -path_delay $side -scene slow -from $from {*}$through -to $to] 0]
  if {$path_end eq ""} { error "no $side path to measure the derate on" }
  return [get_property $path_end points]
}

proc span {points} {
  expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}
}

set points [path_points max [all_registers -clock_pins] {} [data_pins]]
set pins {}
foreach point $points { lappend pins [get_property $point pin] }
set start [lindex $pins 0]
set end [lindex $pins end]
set through {}
foreach pin [lrange $pins 1 end-1] { lappend through -through $pin }
foreach side {max min} {
  set derated($side) [span [path_points $side $start $through $end]]
  if {$derated($side) <= 0} { error "the path to measure the derate on has no delay" }
}
set_timing_derate -early 1.0
set_timing_derate -late 1.0
set late_pct [expr {100.0 * ($derated(max) / [span [path_points max $start $through $end]] - 1.0)}]
set early_pct [expr {100.0 * (1.0 - $derated(min) / [span [path_points min $start $through $end]])}]
puts [format "derate on %s to %s: late %.3f%%, early %.3f%%" \
  [get_full_name $start] [get_full_name $end] $late_pct $early_pct]
puts [format "derate_pct = %.2f" [expr {min($late_pct, $early_pct)}]]

# SIZE
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set logic 0
set fill 0
set tap 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} {
    incr fill
  } elseif {[$master getType] in {CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} {
    incr tap
  } else {
    incr logic
  }
}
set core [$block getCoreArea]
set die [$block getDieArea]
set width [expr {[$core dx] / double($micron)}]
set height [expr {[$core dy] / double($micron)}]
puts "cells: $logic standard cells ([llength [all_registers -cells]] flip-flops), $fill fill cells, $tap tap cells"
puts [format "core area: %.2f um x %.2f um = %.0f um2 (die %.2f um x %.2f um)" $width $height \
  [expr {$width * $height}] [expr {[$die dx] / double($micron)}] [expr {[$die dy] / double($micron)}]]
