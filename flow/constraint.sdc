source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
# fb_clk at its fastest in a band search is band 31 at ff_cold divided by 6. The period takes the
# schematic ring's 1458.3 MHz, above the extracted ring's 1365.9 MHz, so it holds for both.
create_clock -name fb_clk -period 4.11 [get_ports fb_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The Gray count reaches ref_clk through a two-flop synchroniser. The reset into the fb_clk
# counter releases while div_sync low holds the divider, and so fb_clk, stopped.
set_clock_groups -asynchronous -group {ref_clk} -group {fb_clk}

# DERATE
set derate_pct 5
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

# DRIVERS
# Each port is driven as the block on its other side drives it: refbuf's last stage is a little
# stronger than inv_8, the divider's output about inv_2, late a detector flip-flop and vhi and
# vlo the comparators' inv_1.
set tile_inputs [get_ports {rst_n level_req[*] standby_req reg_addr[*] reg_wdata[*] reg_we}]
set flag_inputs [get_ports {late vhi vlo}]
set analog_outputs [get_ports {band[*] ndiv[*] ring_en div_sync cp_en preset clk_en}]
set tile_outputs [get_ports {reg_rdata[*] lock ready cal_err}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $tile_inputs
set_driving_cell -lib_cell sg13g2_inv_8 -pin Y [get_ports ref_clk]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports fb_clk]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q [get_ports late]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {vhi vlo}]

# LOADS
# Pins and gates of the analog blocks at about 1.6 fF per um of gate width, with the analog top's
# wire estimates and 10 fF for the control wires, which it leaves out. band[4] carries the widest
# group switches, and cp_en runs to both pump and detector.
set_load 0.048 [get_ports ref_clk]
set_load 0.022 [get_ports fb_clk]
set_load 0.016 [get_ports vhi]
set_load 0.010 [get_ports {vlo late}]
set_load 0.015 [get_ports {band[0]}]
set_load 0.016 [get_ports {band[1]}]
set_load 0.018 [get_ports {band[2]}]
set_load 0.021 [get_ports {band[3]}]
set_load 0.027 [get_ports {band[4]}]
set_load 0.012 [get_ports {ndiv[*] ring_en div_sync clk_en}]
set_load 0.040 [get_ports cp_en]
set_load 0.020 [get_ports preset]
set_load 0.010 $tile_outputs

# PORT DELAYS
set outside [at_mean_arrival ref_clk]

# The tile launches the register port and the reset release from its ref_clk registers. The
# requests may come on another clock and late, vhi and vlo switch at any phase of ref_clk; all of
# them meet synchronisers and take the tile's budget, so each wire to a first stage is timed for
# setup and hold.
set_input_delay {*}$outside -max 4.0 $tile_inputs
set_input_delay {*}$outside -min 0.0 $tile_inputs
set_input_delay {*}$outside -max 4.0 $flag_inputs
set_input_delay {*}$outside -min 0.0 $flag_inputs

# The ring and divider retime ring_en and div_sync in kit flip-flops on the raw ref_clk, ahead of
# this block's tree, and cp_en meets the detector's flip-flops at their recovery through three
# gates. 2.5 ns covers the tree latency, those gates, the setup or recovery and the wire.
set_output_delay {*}$outside -max 2.5 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs
set_output_delay {*}$outside -max 4.0 $tile_outputs
set_output_delay {*}$outside -min 0.0 $tile_outputs
