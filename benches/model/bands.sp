rintile oscillator bands at one control voltage, the loop's loads

.include @HEADER@
.include @NETLIST@
.include @CELLS@
@TEMP@

* SUPPLIES
vvdd vdd 0 @VDD@
vroot vdd_root 0 @VDD@

* REFERENCE
* It clocks the retime flip-flops of the ring and the divider only.
vreference reference_source 0 pulse(0 @VDD@ 1n 0.5n 0.5n 9.5n 20n)
rreference reference_source ref_clk 1k

* CONTROL INPUTS
vctrl vctrl 0 @VCTRL@
vband0 band0_source 0 @BAND0@
vband1 band1_source 0 @BAND1@
vband2 band2_source 0 @BAND2@
vband3 band3_source 0 @BAND3@
vband4 band4_source 0 @BAND4@
vndiv0 ndiv0_source 0 0
vndiv1 ndiv1_source 0 0
vndiv2 ndiv2_source 0 @VDD@
vndiv3 ndiv3_source 0 @VDD@
vring_en ring_en_source 0 pwl(0 0 0.2n 0 0.3n @VDD@)
vclk_en clk_en_source 0 @VDD@
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
rband3 band3_source band3 1k
rband4 band4_source band4 1k
rndiv0 ndiv0_source ndiv0 1k
rndiv1 ndiv1_source ndiv1 1k
rndiv2 ndiv2_source ndiv2 1k
rndiv3 ndiv3_source ndiv3 1k
rring_en ring_en_source ring_en 1k
rdiv_sync ring_en_source div_sync 1k
rclk_en clk_en_source clk_en 1k

* OSCILLATOR, DIVIDER AND OUTPUT
* The pump's input diode loads ibias, and the oscillator sees the analog top's wire loads.
xbiasref ibias vmid vdd 0 biasref
xibias_load ibias ibias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=4
xvcobias vctrl vmid vbp vbn vdd 0 vcobias
xring vbp vbn band0 band1 band2 band3 band4 ring_en ref_clk tap_div tap_out vdd 0 ring
xdivider tap_div ndiv0 ndiv1 ndiv2 ndiv3 div_sync ref_clk fb_clk vdd 0 divider
xoutbuf tap_out clk_en clk_out vdd 0 outbuf
cw_ref_clk ref_clk 0 40f
cw_fb_clk fb_clk 0 20f
cw_vmid vmid 0 20f
cw_ibias ibias 0 20f
cw_vbp vbp 0 10f
cw_vbn vbn 0 10f
cw_tap_div tap_div 0 10f
cw_tap_out tap_out 0 10f
cload clk_out 0 100f
xroot root_out clk_out vdd_root 0 sg13g2_buf_16

.option method=trap
.tran @STEP@ @STOP@ 0 @STEP@
.save v(clk_out)

.control
set wr_singlescale
set wr_vecnames
run
wrdata @WAVE@ v(clk_out)
.endc
.end
