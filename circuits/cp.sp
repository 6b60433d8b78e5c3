.subckt cp up up_b dn dn_b cp_en preset vmid ibias vctrl vdd vss

* CONTROL INVERTERS
Xinven en_b cp_en vdd vss sg13g2_inv_1 $ static, smallest cell
Xinvpre preset_b preset vdd vss sg13g2_inv_1 $ static, smallest cell

* REFERENCE MIRROR
* Unit PMOS is 10/2 um and unit NMOS 2/4 um, both at 2.5 uA. The reference and output rails pass
* through always-on devices at one current density, so their drops match.
XMPR ref_rail vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=4 $ 16 um at 20 uA, density of XMPE
XMPD ibias ibias ref_rail vdd sg13_lv_pmos w=10u l=2u ng=1 m=4 $ 4 units take the 10 uA of biasref
XMPF nfeed ibias ref_rail vdd sg13_lv_pmos w=10u l=2u ng=1 m=4 $ 4 units, 10 uA to the NMOS side
XMPFS nbias vss nfeed vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 m=1 $ narrow, puts nfeed mid-range of the up node
XMNC nbias vcas nref vss sg13_lv_nmos w=2u l=2u ng=1 m=4 $ cascode, twice the W/L of a unit for low drive
XMND nref nbias nref_rail vss sg13_lv_nmos w=2u l=4u ng=1 m=4 $ 4 units for the 10 uA of XMPF, about 0.15 V overdrive
XMNR nref_rail vdd vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=2 $ 3.2 um at 10 uA, density of XMNE

* CASCODE BIAS
XMPV vcas ibias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1 $ 1 unit, 2.5 uA, XMNV is its only load
XMNV vcas vcas vss vss sg13_lv_nmos w=0.5u l=4u ng=1 m=1 $ W/L 1/8, puts nref near 0.2 V

* TAIL BIAS
XMPT tbias ibias vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1 $ 1 unit, 2.5 uA, which XMT and XMS copy 8 and 12 times
XMNT tbias tbias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1 $ weak inversion, low saturation voltage

* UP BRANCH
* The sources keep running while the pump is open, and cp_en only steers their current to the
* hold node. The enables sit behind the vctrl switches to keep every moving gate off vctrl. While
* the pump is open, the keepers hold the switch sources at the hold node to stop the switches
* leaking.
XMPE up_rail vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=5 $ always on, 20 um at the density of XMPR, about 3 mV at 25 uA
XMPU up_node ibias up_rail vdd sg13_lv_pmos w=10u l=2u ng=1 m=10 $ 10 units, 0.15 V overdrive leaves room at vctrl 0.70 V and 1.14 V
XMPG up_sw en_b up_node vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ enable behind XMPS, so its gate edges stay off vctrl
XMPW hold cp_en up_sw vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 $ keeper, carries no current
XMPM up_idle vss up_node vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ always on, same drop as XMPG
XMPO hold cp_en up_idle vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ passes the up current to hold while open, whatever up does
* The up switches saturate below vctrl 0.65 V and hold up_node at one voltage in both states.
XMPS vctrl up_b up_sw vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ narrow, it leaks about 50 pA/um into vctrl at 125 C
XMPH hold up up_idle vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ same as XMPS

* DN BRANCH
XMNS vctrl dn dn_sw vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 $ about 20 mV at vctrl 0.46 V
XMNH hold dn_b dn_idle vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 $ same as XMNS
XMNG dn_sw cp_en dn_node vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 $ enable behind XMNS, so its gate edges stay off vctrl
XMNW hold en_b dn_sw vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ keeper, carries no current
XMNM dn_idle vdd dn_node vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 $ always on, same drop as XMNG
XMNO hold en_b dn_idle vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 $ sinks the dn current from hold while open, whatever dn_b does
XMNK dn_node vcas dn_mid vss sg13_lv_nmos w=2u l=2u ng=1 m=10 $ 10 cascode units, dn_mid tracks nref
XMNU dn_mid nbias dn_rail vss sg13_lv_nmos w=2u l=4u ng=1 m=10 $ 10 units of 2.5 uA, the pump's 25 uA
XMNE dn_rail vdd vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=5 $ always on, 8 um at the density of XMNR, about 2 mV at 25 uA

* HOLD BUFFER
* Two stages, so at ss_hot over 0.44 to 0.74 V hold stays within 0.9 mV of vctrl with both
* branches idle, and within 3.5 mV while one branch pulses and the other's current passes through
* hold. The second stage runs at three times the current of a load device in three times its
* width, so ota_y sits at ota_x and the buffer's own offset stays under 1 mV.
XMT tail tbias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=8 $ 8 units, 20 uA, so XMO at 3x XMLA carries 30 uA
XMA ota_x hold tail vss sg13_lv_nmos w=16u l=1u ng=4 m=1 $ weak inversion, 0.25 V gate drive at 0.30 V input
XMB ota_y vctrl tail vss sg13_lv_nmos w=16u l=1u ng=4 m=1 $ same as XMA
XMLA ota_x ota_x vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1 $ low gate drive keeps the pair saturated to 0.84 V
XMLB ota_y ota_x vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1 $ same as XMLA
XMO hold ota_y vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 m=1 $ 3x XMLA at 30 uA, so ota_y sits at ota_x
XMS hold tbias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=12 $ 12 units, 30 uA sinks an idle up branch
XCC ota_y comp cap_cmim w=31.5u l=31.5u $ 1.5 pF Miller, follower bandwidth 18 to 36 MHz without peaking
XRZ comp hold vss rppd w=1u l=7u b=0 $ 1.9 kohm moves the Miller zero into the left half plane
XCH hold vss cap_cmim w=25u l=25u $ 0.94 pF carries the node through switching edges

* PRESET SWITCH
XMQN vctrl preset vmid vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1 $ a few kohm at vmid, small beside the filter resistor
XMQP vctrl preset_b vmid vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1 $ small, its junction leaks into vctrl
.ends cp
