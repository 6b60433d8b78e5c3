.subckt vmon vctrl vhi vlo vdd vss

* THRESHOLD LADDER
* The taps are fixed fractions of vdd, 0.583 and 0.40 (0.700 and 0.480 V at 1.2 V), about 40 mV
* inside each end of the central 80% of the control range (0.44 to 0.74 V) at tt. The stack's
* own range moves with vdd over corners, and so do the taps. Each comparator opens a short
* segment at its own end of the ladder while its flag is up, which moves its threshold back
* toward vmid by about 20 mV.
XRT vdd top vss rppd w=0.5u l=35.2u $ 18 kohm of hysteresis for vhi
XR1 top tap_hi vss rppd w=0.5u l=492u $ 250 kohm, 2 uA through the ladder
XR2 tap_hi tap_lo vss rppd w=0.5u l=216.4u $ 110 kohm, with XR3 puts tap_hi at 0.583 of vdd
XR3 tap_lo bottom vss rppd w=0.5u l=472.4u $ 240 kohm, puts tap_lo at 0.40 of vdd
XRB bottom vss vss rppd w=0.5u l=35.2u $ same as XRT, for vlo
XMST top vhi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 $ shorts XRT while vhi is low
XMSB bottom low_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ shorts XRB while vlo is low

* BIAS
XMB nbias vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 m=1 $ long and weak, about 0.5 uA
XMBD nbias nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMBN pbias nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMBP pbias pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1

* HIGH COMPARATOR
* An NMOS pair, since the input sits above vmid.
XMHT high_tail nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMHA high_d vctrl high_tail vss sg13_lv_nmos w=4u l=1u ng=2 m=1 $ large for offset, gate only on vctrl
XMHB high_x tap_hi high_tail vss sg13_lv_nmos w=4u l=1u ng=2 m=1 $ same as XMHA
XMHLA high_d high_d vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMHLB high_x high_d vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XMHO high_b high_x vdd vdd sg13_lv_pmos w=4u l=2u ng=2 m=1 $ twice a load at the tail current
XMHS high_b nbias vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1 $ copy of XMHT, so XMHO at twice a load runs at the loads' density
Xinvhi vhi high_b vdd vss sg13g2_inv_1

* LOW COMPARATOR
* A PMOS pair, since the input sits below vmid. Its tail keeps 0.12 V of vds above saturation
* at the threshold at ss_hot.
XMLT low_tail pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
XMLA low_x vctrl low_tail vdd sg13_lv_pmos w=4u l=1u ng=2 m=1 $ large for offset, gate only on vctrl
XMLB low_d tap_lo low_tail vdd sg13_lv_pmos w=4u l=1u ng=2 m=1 $ same as XMLA
XMLLA low_x low_d vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XMLLB low_d low_d vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XMLO low_b low_x vss vss sg13_lv_nmos w=4u l=2u ng=2 m=1 $ twice a load at the tail current
XMLS low_b pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 $ copy of XMLT, so XMLO at twice a load runs at the loads' density
Xinvlo vlo low_b vdd vss sg13g2_inv_1
.ends vmon
