noise bench, charge kicks into the ring at one band and control voltage

.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLY AND CONTROL
vvdd vdd 0 {vdd}
vvctrl vctrl 0 @VCTRL@

* BIAS
* The hold on ibias stands in for the pump's reference diode.
xbiasref ibias vmid vdd 0 biasref
vibias ibias 0 {vdd - 0.5}
xbias vctrl vmid vbp_bias vbn_bias vdd 0 vcobias
cw_vbp vbp_bias 0 10f
cw_vbn vbn_bias 0 10f

* SENSITIVITY STEPS
* Both sources stay at zero in the kick runs. In a step run one of them holds a few mV from the
* start, so the frequency can be read against vbp or vbn alone, with every bias net settled.
vstep_p vbp vbp_bias pwl(@STEP_P@)
vstep_n vbn vbn_bias pwl(@STEP_N@)

* BAND CODE THROUGH 1 KOHM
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

* START
* The first reference edge loads a low enable and the second one starts the ring.
venable ring_en_in 0 pwl(0 0 2n 0 2.1n {vdd})
renable ring_en_in ring_en 1k
vref ref_in 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd})
rref ref_in ref_clk 1k

* RING AND TAP LOADS
xring vbp vbn band0 band1 band2 band3 band4 ring_en ref_clk tap_div tap_out vdd 0 ring
xload_div load_div tap_div vdd 0 sg13g2_inv_2
cload_div tap_div 0 10f
xload_out load_out tap_out vdd 0 sg13g2_inv_2
cload_out tap_out 0 10f

* KICKS
ikick 0 tap_out pwl(@KICKS@)

.ic v(xring.en)=0 v(xring.held)=0

.control
set wr_singlescale
set wr_vecnames
option method=trap reltol=1e-4
save v(tap_div) v(tap_out) v(vbp) v(vbn) v(xring.out1) v(xring.out2) v(xring.out5)
tran @MAXSTEP@ @STOP@ 0 @MAXSTEP@
wrdata @WAVE@ v(tap_div) v(tap_out) v(vbp) v(vbn) v(xring.out1) v(xring.out2) v(xring.out5)
quit 0
.endc
.end
