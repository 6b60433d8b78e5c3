noise bench, vcobias from vctrl to the ring's frequency, small signal

.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLY AND CONTROL
vvdd vdd 0 {vdd}
vvctrl vctrl 0 @VCTRL@ ac 1

* BIAS WITH A STOPPED RING AS ITS LOAD
* The hold on ibias stands in for the pump's reference diode.
xbiasref ibias vmid vdd 0 biasref
vibias ibias 0 {vdd - 0.5}
xbias vctrl vmid vbp vbn vdd 0 vcobias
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
vring_en ring_en 0 0
xring vbp vbn band0 band1 band2 band3 band4 ring_en ring_en tap_div tap_out vdd 0 ring
xload_div load_div tap_div vdd 0 sg13g2_inv_2
xload_out load_out tap_out vdd 0 sg13g2_inv_2

* FREQUENCY
* The ring's measured sensitivities to vbn and vbp, shared among the fixed legs and the leg
* groups by their leg counts, as in the sources deck (1 V per GHz)
efixed_n ring_hz n0 vbn 0 @GAIN_N@
egroup_n0 n0 n1 xring.gn0 0 @GAIN_N0@
egroup_n1 n1 n2 xring.gn1 0 @GAIN_N1@
egroup_n2 n2 n3 xring.gn2 0 @GAIN_N2@
egroup_n3 n3 n4 xring.gn3 0 @GAIN_N3@
egroup_n4 n4 p0 xring.gn4 0 @GAIN_N4@
efixed_p p0 p1 vbp 0 @GAIN_P@
egroup_p0 p1 p2 xring.gp0 0 @GAIN_P0@
egroup_p1 p2 p3 xring.gp1 0 @GAIN_P1@
egroup_p2 p3 p4 xring.gp2 0 @GAIN_P2@
egroup_p3 p4 p5 xring.gp3 0 @GAIN_P3@
egroup_p4 p5 0 xring.gp4 0 @GAIN_P4@

.control
set wr_singlescale
set wr_vecnames
ac dec 10 10k 100meg
let phase = ph(v(ring_hz))
let gain = mag(v(ring_hz))/mag(v(ring_hz)[0])
wrdata bias_pole.txt phase gain
let vctrl_gain = real(v(ring_hz)[0])*1e9
print vctrl_gain
quit 0
.endc
.end
