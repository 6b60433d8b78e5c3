restart at level @LEVEL@, band @BAND@, vctrl @VCTRL@ V
.include @HEADER@
.include @NETLIST@
.include @CELLS@

vdd vdd 0 {vdd}
vctrl vctrl 0 @VCTRL@

* REFERENCE
vref ref_source 0 pulse(0 {vdd} @FIRST_EDGE@ 0.5n 0.5n 9.5n 20n)
rref ref_source ref_in 1k

* CONTROLLER OUTPUTS THROUGH 1 KOHM
vband0 band0_in 0 @BAND0@
vband1 band1_in 0 @BAND1@
vband2 band2_in 0 @BAND2@
vband3 band3_in 0 @BAND3@
vband4 band4_in 0 @BAND4@
vndiv0 ndiv0_in 0 @NDIV0@
vndiv1 ndiv1_in 0 @NDIV1@
vndiv2 ndiv2_in 0 @NDIV2@
vndiv3 ndiv3_in 0 @NDIV3@
vring_en ring_en_in 0 pwl(0 0 @START@ 0 @START_END@ {vdd})
vdiv_sync div_sync_in 0 pwl(0 0 @START@ 0 @START_END@ {vdd})
vcp_en cp_en_in 0 pwl(0 0 @RELEASE@ 0 @RELEASE_END@ {vdd})
rband0 band0_in band0 1k
rband1 band1_in band1 1k
rband2 band2_in band2 1k
rband3 band3_in band3 1k
rband4 band4_in band4 1k
rndiv0 ndiv0_in ndiv0 1k
rndiv1 ndiv1_in ndiv1 1k
rndiv2 ndiv2_in ndiv2 1k
rndiv3 ndiv3_in ndiv3 1k
rring_en ring_en_in ring_en 1k
rdiv_sync div_sync_in div_sync 1k
rcp_en cp_en_in cp_en 1k

* BLOCKS
xrefbuf ref_in ref_clk retime_clk vdd 0 refbuf
xpfd ref_clk fb_clk cp_en up up_b dn dn_b late vdd 0 pfd
xbiasref ibias vmid vdd 0 biasref
xvcobias vctrl vmid vbp vbn vdd 0 vcobias
xring vbp vbn band0 band1 band2 band3 band4 ring_en retime_clk tap_div tap_out vdd 0 ring
xdivider tap_div ndiv0 ndiv1 ndiv2 ndiv3 div_sync retime_clk fb_clk vdd 0 divider

* LOADS
* The pump's input diode takes ibias, kit inverters stand for the pump's switch gates, a kit
* flip-flop for the controller's counter on fb_clk and an inverter for outbuf on tap_out.
xpump_diode ibias ibias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=4
xup_load up_load up vdd 0 sg13g2_inv_1
xup_b_load up_b_load up_b vdd 0 sg13g2_inv_1
xdn_load dn_load dn vdd 0 sg13g2_inv_1
xdn_b_load dn_b_load dn_b vdd 0 sg13g2_inv_1
xcounter count count_n fb_clk count_n vdd vdd 0 sg13g2_dfrbp_1
xtap_out_load tap_out_load tap_out vdd 0 sg13g2_inv_2

* ESTIMATED WIRE LOADS
cw_ref_clk ref_clk 0 40f
cw_retime_clk retime_clk 0 20f
cw_fb_clk fb_clk 0 20f
cw_up up 0 10f
cw_up_b up_b 0 10f
cw_dn dn 0 10f
cw_dn_b dn_b 0 10f
cw_late late 0 10f
cw_vmid vmid 0 20f
cw_ibias ibias 0 20f
cw_vbp vbp 0 10f
cw_vbn vbn 0 10f
cw_tap_div tap_div 0 10f
cw_tap_out tap_out 0 10f

* The operating point skips its first direct iteration, because at ss, -40 C and 1.14 V that
* iteration takes ref_in to NaN and no stepping recovers from it.
.option noopiter
* The detector's launch flip-flops start cleared, as after a pulse. At tt and 125 C the operating
* point leaves the feedback one's slave latch balanced, and it resolves into a pulse 1 ns later.
.ic v(xring.en)=0 v(xring.held)=0 v(xdivider.sync)=0 v(xpfd.xfr.net5)=0 v(xpfd.xff.net5)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(xpfd.ck_ref) v(xpfd.ck_fb) v(up) v(dn) v(tap_div) v(xring.en)
tran @MAXSTEP@ @STOP@ 0 @MAXSTEP@
wrdata @WAVE@ v(xpfd.ck_ref) v(xpfd.ck_fb) v(up) v(dn) v(tap_div) v(xring.en)
quit 0
.endc
.end
