# Port delays move to the mean arrival of the built tree, so read the SDC again before repair
set ::clock_tree_built 1
source $::env(CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
