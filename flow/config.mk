export DESIGN_NAME     = rintile_ctrl
export DESIGN_NICKNAME = rintile_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(CTRL_ROOT)/rtl/*.sv))
export SDC_FILE           = $(CTRL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC aims at ref_clk; the fb_clk counter is a six-bit incrementer
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(CTRL_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL    = $(CTRL_ROOT)/flow/fastroute.tcl

# Pins stay off the left and right edges: there the followpins' via stacks to the ring fill
# Metal3, and a pin beside one left the router a spacing error that cost ten minutes to clear
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves and its root too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# TIMING REPAIR
# The port budgets count from the built tree, so repair runs after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CTRL_ROOT)/flow/post_cts.tcl
export CTRL_SDC               = $(CTRL_ROOT)/flow/constraint.sdc
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# FINISH
# Decap cells left out of the fill: placed this late they break the routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
