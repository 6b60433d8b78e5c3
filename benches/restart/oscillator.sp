restart bench, free-running ring in band @BAND@ at @VCTRL@ V
.include @HEADER@
.include @NETLIST@
.include @CELLS@

vdd vdd 0 {vdd}
vctrl vctrl 0 @VCTRL@

* LOGIC INPUTS THROUGH 1 KOHM
vband0 band0_in 0 @BAND0@
vband1 band1_in 0 @BAND1@
vband2 band2_in 0 @BAND2@
vband3 band3_in 0 @BAND3@
vband4 band4_in 0 @BAND4@
rband0 band0_in band0 1k
rband1 band1_in band1 1k
rband2 band2_in band2 1k
rband3 band3_in band3 1k
rband4 band4_in band4 1k
venable ring_en_in 0 pwl(0 0 2n 0 2.1n {vdd})
renable ring_en_in ring_en 1k
vref ref_in 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd})
rref ref_in ref_clk 1k

* BIAS AND OSCILLATOR
xbiasref ibias vmid vdd 0 biasref
xpump_diode ibias ibias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=4
xbias vctrl vmid vbp vbn vdd 0 vcobias
xring vbp vbn band0 band1 band2 band3 band4 ring_en ref_clk tap_div tap_out vdd 0 ring
cw_vmid vmid 0 20f
cw_ibias ibias 0 20f
cw_vbp vbp 0 10f
cw_vbn vbn 0 10f

* TAP LOADS
xload_div load_div tap_div vdd 0 sg13g2_inv_2
cw_tap_div tap_div 0 10f
xload_out load_out tap_out vdd 0 sg13g2_inv_2
cw_tap_out tap_out 0 10f

.ic v(xring.en)=0 v(xring.held)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(tap_div)
tran @MAXSTEP@ @STOP@ 0 @MAXSTEP@
wrdata @WAVE@ v(tap_div)
quit 0
.endc
.end
