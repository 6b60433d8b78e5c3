vcobias starving current over vctrl
.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLIES AND CONTROL
* vcobias has a supply of its own, so that its power is read apart from the ring and the sense legs.
vdd vdd 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}
vctrl vctrl 0 @MID@
vhalf half 0 {vdd/2}

* BIAS
.include @BIAS@

* BIAS WITH A STOPPED RING AS ITS LOAD
xbias vctrl vmid vbp vbn vdd_bias 0 vcobias
cw_vbp vbp 0 10f
cw_vbn vbn 0 10f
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
voff off 0 0
xring vbp vbn band0 band1 band2 band3 band4 off off tap_div tap_out vdd 0 ring
xload_div load_div tap_div vdd 0 sg13g2_inv_2
xload_out load_out tap_out vdd 0 sg13g2_inv_2

* OUTPUT BRANCHES
* Copies of the diodes on vbn and vbp, with their drains held at their own nets, carry the
* currents of the two output branches.
XCOPY_N copy_n vbn 0 0 sg13_lv_nmos @DIODE_N@
ecopy_n track_n 0 vbn 0 1
vcopy_n track_n copy_n 0
XCOPY_P copy_p vbp vdd vdd sg13_lv_pmos @DIODE_P@
ecopy_p track_p 0 vbp 0 1
vcopy_p copy_p track_p 0

* STARVING LEGS
* A copy of one stage's fixed legs on each bias net, drains held at vdd/2, where a ring output
* crosses its threshold.
XLEG_N leg_n vbn 0 0 sg13_lv_nmos w=1.8u l=0.26u ng=1 m=@FIXED_LEGS@
vleg_n half leg_n 0
XLEG_P leg_p vbp vdd vdd sg13_lv_pmos w=1.9u l=0.26u ng=1 m=@FIXED_LEGS@
vleg_p leg_p half 0

.options sparse

.control
set wr_singlescale
set wr_vecnames
* The bench writes the device probes, since device names differ between schematic and extraction.
.include @SAVES@
dc vctrl @FROM@ @TO@ @STEP@
let vctrl_v = v(vctrl)
let branch_n = i(vcopy_n)
let branch_p = i(vcopy_p)
let leg_n = i(vleg_n)
let leg_p = i(vleg_p)
let supply_bias = -i(vsupply_bias)
.include @PROBES@
wrdata @WAVE@ vctrl_v branch_n branch_p leg_n leg_p supply_bias i0
quit 0
.endc
.end
