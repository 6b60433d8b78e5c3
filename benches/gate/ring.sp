gate ring, output buffer and a clk_en edge swept across the ring period

.include @HEADER@
.include @NETLIST@
.include @CELLS@
.include @SWEEP@

* SUPPLIES
vvdd vdd 0 {vdd}
vroot vdd_root 0 {vdd}

* CONTROL VOLTAGE
vctrl vctrl 0 @VCTRL@

* LOGIC INPUTS THROUGH 1 KOHM
vband0 band0_source 0 @BAND0@
vband1 band1_source 0 @BAND1@
vband2 band2_source 0 @BAND2@
vband3 band3_source 0 @BAND3@
vband4 band4_source 0 @BAND4@
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
rband3 band3_source band3 1k
rband4 band4_source band4 1k
* The first reference edge loads a low enable and the second one starts the ring.
vring_en ring_en_source 0 pwl(0 0 2n 0 2.1n {vdd})
rring_en ring_en_source ring_en 1k
vreference reference_source 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd})
rreference reference_source ref_clk 1k
rclk_en clk_en_source clk_en 1k

* BIAS
* The pump's input diode takes the 10 uA of biasref.
xbiasref ibias vmid vdd 0 biasref
XMPD ibias ibias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=4
cw_vmid vmid 0 20f
cw_ibias ibias 0 20f

* OSCILLATOR AND OUTPUT BUFFER
xvcobias vctrl vmid vbp vbn vdd 0 vcobias
xring vbp vbn band0 band1 band2 band3 band4 ring_en ref_clk tap_div tap_out vdd 0 ring
xoutbuf tap_out clk_en clk_out vdd 0 outbuf
cw_vbp vbp 0 10f
cw_vbn vbn 0 10f
cw_tap_out tap_out 0 10f

* DIVIDER INPUT
xdivider_input divider_input tap_div vdd 0 sg13g2_inv_2 $ size of the divider's input inverter
cw_tap_div tap_div 0 10f

* CLOCK-ROOT LOAD
cw_clk_out clk_out 0 100f
xroot root_out clk_out vdd_root 0 sg13g2_buf_16

* ring stopped at the operating point
.ic v(xring.en)=0 v(xring.held)=0

.option method=trap
.tran @MAXSTEP@ @STOP@ 0 @MAXSTEP@
.save v(clk_out) v(tap_out) v(clk_en)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata @WAVE@ v(clk_out) v(tap_out) v(clk_en)
.endc
.end
