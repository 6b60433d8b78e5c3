.subckt rintile_analog ref_in clk_out ref_clk fb_clk late vhi vlo vctrl
+ band0 band1 band2 band3 band4 ndiv0 ndiv1 ndiv2 ndiv3
+ ring_en div_sync cp_en preset clk_en vdd vss

* REFERENCE AND DETECTOR
xrefbuf ref_in ref_clk retime_clk vdd vss refbuf
xpfd ref_clk fb_clk cp_en up up_b dn dn_b late vdd vss pfd

* PUMP, FILTER AND BIAS
xbiasref ibias vmid vdd vss biasref
xcp up up_b dn dn_b cp_en preset vmid ibias vctrl vdd vss cp
xlpf vctrl vss lpf

* OSCILLATOR
xvcobias vctrl vmid vbp vbn vdd vss vcobias
* The ring takes retime_clk on its drawn pin ref_clk.
xring vbp vbn band0 band1 band2 band3 band4 ring_en retime_clk tap_div tap_out vdd vss ring
xvmon vctrl vhi vlo vdd vss vmon

* FEEDBACK AND OUTPUT
xdivider tap_div ndiv0 ndiv1 ndiv2 ndiv3 div_sync retime_clk fb_clk vdd vss divider
xoutbuf tap_out clk_en clk_out vdd vss outbuf

* ESTIMATED WIRE LOADS
* Plain capacitors stand for routing between blocks, not for devices.
cw_ref_clk ref_clk vss 40f
cw_retime_clk retime_clk vss 20f
cw_fb_clk fb_clk vss 20f
cw_up up vss 10f
cw_up_b up_b vss 10f
cw_dn dn vss 10f
cw_dn_b dn_b vss 10f
cw_vctrl vctrl vss 20f
cw_vhi vhi vss 10f
cw_vlo vlo vss 10f
cw_vmid vmid vss 20f
cw_ibias ibias vss 20f
* The ring's own vbp and vbn buses are extracted with it, and vcobias sits at its west end.
cw_vbp vbp vss 10f
cw_vbn vbn vss 10f
cw_tap_div tap_div vss 10f
cw_tap_out tap_out vss 10f
.ends rintile_analog
