noise bench, bias, midpoint, pump and reference current

.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLY AND CONTROL
vvdd vdd 0 {vdd}
vvctrl vctrl 0 @VCTRL@

* REFERENCE AND ITS LOADS
* biasref feeds the reference diode of an idle pump and the vmid inputs of a pump and of
* vcobias. ibias passes a zero-volt source so that its current and noise can be read.
xbiasref ibias_ref vmid vdd 0 biasref
vsense_ibias ibias_load ibias_ref 0
hsense_ibias sense_ibias 0 vsense_ibias 1
xcp_load up_load up_b_load dn_load dn_b_load on off vmid ibias_load vctrl_load vdd 0 cp
vvctrl_load vctrl_load 0 @VCTRL@
xbias_load vctrl vmid vbp_load vbn_load vdd 0 vcobias

* LOGIC LEVELS THROUGH 1 KOHM
von on_in 0 {vdd}
voff off_in 0 0
ron on_in on 1k
roff off_in off 1k
rup_load off up_load 1k
rup_b_load on up_b_load 1k
rdn_load off dn_load 1k
rdn_b_load on dn_b_load 1k

* PUMP WITH BOTH BRANCHES ON VCTRL
* ibias comes from a noiseless source set to the reference's own current once the operating
* point is known, so that the pump's figure holds the pump's devices alone.
ipump ibias_pump 0 0
xcp up_pump up_b_pump dn_pump dn_b_pump on off vmid ibias_pump vctrl_pump vdd 0 cp
rup_pump on up_pump 1k
rup_b_pump off up_b_pump 1k
rdn_pump on dn_pump 1k
rdn_b_pump off dn_b_pump 1k
vhold_pump vctrl_pump 0 @VCTRL@ ac 1
hsense_pump sense_pump 0 vhold_pump 1

* BIAS WITH A STOPPED RING AS ITS LOAD
* vmid comes from a noiseless source set to the reference's vmid, since vmid noise is a
* source of its own.
vvmid_bias vmid_bias 0 0
xbias vctrl vmid_bias vbp vbn vdd 0 vcobias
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
xring vbp vbn band0 band1 band2 band3 band4 off off tap_div tap_out vdd 0 ring
xload_div load_div tap_div vdd 0 sg13g2_inv_2
xload_out load_out tap_out vdd 0 sg13g2_inv_2

* FREQUENCY NOISE
* The ring's measured sensitivities to vbn and vbp are shared among the fixed legs and the leg
* groups by their leg counts, so the band switches' own noise on the group gates is counted
* with the bias (1 V per GHz at frequency).
efixed_n frequency n0 vbn 0 @GAIN_N@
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

.options sparse

.control
set wr_singlescale
set wr_vecnames
op
let ibias_a = i(vsense_ibias)
let vmid_v = v(vmid)
print ibias_a vmid_v
alter ipump dc = $&ibias_a
alter vvmid_bias dc = $&vmid_v

noise v(sense_pump) vhold_pump dec 10 1k 100meg
setplot previous
wrdata pump.txt onoise_spectrum

noise v(vmid) vhold_pump dec 10 1k 100meg
setplot previous
wrdata vmid.txt onoise_spectrum

noise v(sense_ibias) vhold_pump dec 10 1k 100meg
setplot previous
wrdata ibias.txt onoise_spectrum

* A summary at every point keeps each device's output noise in the plot.
noise v(frequency) vhold_pump dec 10 1k 100meg 1
setplot previous
wrdata bias.txt onoise_spectrum
wrdata bias_devices.txt all
quit 0
.endc
.end
