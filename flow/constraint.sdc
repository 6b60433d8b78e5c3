source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
# The top band at the fast cold corner (about 1366 MHz) divided by 6, with a little margin
create_clock -name fb_clk -period 4.3 [get_ports fb_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The Gray count and the reset into the fb_clk counter cross through two-flop synchronisers
set_clock_groups -asynchronous -group {ref_clk} -group {fb_clk}

# DERATE
set derate_pct [expr {[info exists ::env(DERATE_PCT)] ? $::env(DERATE_PCT) : 5}]
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# PORT DELAYS
set outside [at_mean_arrival ref_clk]
set tile_inputs [get_ports {late reg_addr[*] reg_wdata[*] reg_we}]
set asynchronous_inputs [get_ports {rst_n vhi vlo level_req[*] standby_req}]
set analog_outputs [get_ports {band[*] ndiv[*] ring_en div_sync cp_en preset clk_en}]
set tile_outputs [get_ports {reg_rdata[*] lock ready cal_err}]

set_input_delay {*}$outside -max 4.0 $tile_inputs
set_input_delay {*}$outside -min 0.0 $tile_inputs
set_input_delay {*}$outside -max 0.0 $asynchronous_inputs
set_input_delay {*}$outside -min 0.0 $asynchronous_inputs

# The analog blocks take the controls at the next ref_clk edge; 3 ns covers their wiring
set_output_delay {*}$outside -max 3.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs
set_output_delay {*}$outside -max 4.0 $tile_outputs
set_output_delay {*}$outside -min 0.0 $tile_outputs

# ASYNCHRONOUS INPUTS
# The always-on requests, the vmon comparators and the reset release have no phase to ref_clk and
# meet two-flop synchronisers, so only their wire to the first stage is bounded.
set_max_delay 4.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
