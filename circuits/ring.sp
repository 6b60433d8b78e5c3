.subckt ring vbp vbn band0 band1 band2 band3 ring_en ref_clk tap_div tap_out vdd vss

* ENABLE RETIMING AND CLEAN STOP
* The latch passes a falling enable only while out5 is low and tap_div is high. The window closes
* when tap_div falls, three stage delays before out5 rises, so the NAND output is forced high only
* while it is already high and no runt pulse is made. A rising enable reaches the NAND at once
* through en.
xretime en en_n ref_clk ring_en vdd vdd vss sg13g2_dfrbp_1
xwindow window_n out5 tap_div vdd vss sg13g2_nand2b_1
xhold held held_n en window_n vdd vdd vss sg13g2_dllr_1
* The NAND takes en and held on parallel devices, which is the OR gate, and each is buffered
* to drive its wide device. The held path then reaches the NAND 240 ps before out5 rises at tt
* and 600 MHz, and 30 ps before at ff_cold in band 15.
xen_buffer en_drive en vdd vss sg13g2_buf_8
xheld_buffer held_drive held vdd vss sg13g2_buf_8

* BAND GROUP SWITCHES
* The gates of each leg group are switched once for all five stages. A series switch in every
* leg would add 40 devices and a drain-source drop in each stage at 1.14 V, while a gate switch
* only has to settle its group net after a band change.
xband0_n band0_n band0 vdd vss sg13g2_inv_1
xband1_n band1_n band1 vdd vss sg13g2_inv_1
xband2_n band2_n band2 vdd vss sg13g2_inv_1
xband3_n band3_n band3 vdd vss sg13g2_inv_1
XMNS0 gn0 band0 vbn vss sg13_lv_nmos w=1u l=0.13u
XMNO0 gn0 band0_n vss vss sg13_lv_nmos w=1u l=0.13u
XMPS0 gp0 band0_n vbp vdd sg13_lv_pmos w=2u l=0.13u
XMPO0 gp0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNS1 gn1 band1 vbn vss sg13_lv_nmos w=2u l=0.13u
XMNO1 gn1 band1_n vss vss sg13_lv_nmos w=1u l=0.13u
XMPS1 gp1 band1_n vbp vdd sg13_lv_pmos w=4u l=0.13u
XMPO1 gp1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNS2 gn2 band2 vbn vss sg13_lv_nmos w=4u l=0.13u
XMNO2 gn2 band2_n vss vss sg13_lv_nmos w=1u l=0.13u
XMPS2 gp2 band2_n vbp vdd sg13_lv_pmos w=8u l=0.13u
XMPO2 gp2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNS3 gn3 band3 vbn vss sg13_lv_nmos w=8u l=0.13u
XMNO3 gn3 band3_n vss vss sg13_lv_nmos w=1u l=0.13u
XMPS3 gp3 band3_n vbp vdd sg13_lv_pmos w=16u l=0.13u
XMPO3 gp3 band3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* STAGE 1, NAND
* Starving legs are 0.26 um long for flicker noise, 4 fixed units and groups of 1, 2, 4 and 8.
* A unit carries 60 to 70 uA at tt and vmid. The inverters are wide enough that the legs set
* the delay, and the series NMOS pair of the NAND is twice as wide to keep the stages equal.
XP1F sp1 vbp vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=4
XP1B0 sp1 gp0 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=1
XP1B1 sp1 gp1 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=2
XP1B2 sp1 gp2 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=4
XP1B3 sp1 gp3 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=8
XN1F sn1 vbn vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=4
XN1B0 sn1 gn0 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=1
XN1B1 sn1 gn1 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=2
XN1B2 sn1 gn2 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=4
XN1B3 sn1 gn3 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=8
XP1A out1 out5 sp1 vdd sg13_lv_pmos w=48u l=0.13u ng=24
XP1E out1 en_drive stop1 vdd sg13_lv_pmos w=2u l=0.13u
XP1H stop1 held_drive sp1 vdd sg13_lv_pmos w=2u l=0.13u
XN1A out1 out5 nand1 vss sg13_lv_nmos w=48u l=0.13u ng=24
XN1E nand1 en_drive sn1 vss sg13_lv_nmos w=48u l=0.13u ng=24
XN1H nand1 held_drive sn1 vss sg13_lv_nmos w=48u l=0.13u ng=24

* STAGE 2
XP2F sp2 vbp vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=4
XP2B0 sp2 gp0 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=1
XP2B1 sp2 gp1 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=2
XP2B2 sp2 gp2 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=4
XP2B3 sp2 gp3 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=8
XN2F sn2 vbn vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=4
XN2B0 sn2 gn0 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=1
XN2B1 sn2 gn1 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=2
XN2B2 sn2 gn2 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=4
XN2B3 sn2 gn3 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=8
XP2I tap_div out1 sp2 vdd sg13_lv_pmos w=48u l=0.13u ng=24
XN2I tap_div out1 sn2 vss sg13_lv_nmos w=24u l=0.13u ng=12

* STAGE 3
XP3F sp3 vbp vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=4
XP3B0 sp3 gp0 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=1
XP3B1 sp3 gp1 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=2
XP3B2 sp3 gp2 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=4
XP3B3 sp3 gp3 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=8
XN3F sn3 vbn vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=4
XN3B0 sn3 gn0 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=1
XN3B1 sn3 gn1 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=2
XN3B2 sn3 gn2 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=4
XN3B3 sn3 gn3 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=8
XP3I out3 tap_div sp3 vdd sg13_lv_pmos w=48u l=0.13u ng=24
XN3I out3 tap_div sn3 vss sg13_lv_nmos w=24u l=0.13u ng=12

* STAGE 4
XP4F sp4 vbp vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=4
XP4B0 sp4 gp0 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=1
XP4B1 sp4 gp1 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=2
XP4B2 sp4 gp2 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=4
XP4B3 sp4 gp3 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=8
XN4F sn4 vbn vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=4
XN4B0 sn4 gn0 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=1
XN4B1 sn4 gn1 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=2
XN4B2 sn4 gn2 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=4
XN4B3 sn4 gn3 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=8
XP4I tap_out out3 sp4 vdd sg13_lv_pmos w=48u l=0.13u ng=24
XN4I tap_out out3 sn4 vss sg13_lv_nmos w=24u l=0.13u ng=12

* STAGE 5
XP5F sp5 vbp vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=4
XP5B0 sp5 gp0 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=1
XP5B1 sp5 gp1 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=2
XP5B2 sp5 gp2 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=4
XP5B3 sp5 gp3 vdd vdd sg13_lv_pmos w=3.8u l=0.26u ng=2 m=8
XN5F sn5 vbn vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=4
XN5B0 sn5 gn0 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=1
XN5B1 sn5 gn1 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=2
XN5B2 sn5 gn2 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=4
XN5B3 sn5 gn3 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=2 m=8
XP5I out5 tap_out sp5 vdd sg13_lv_pmos w=48u l=0.13u ng=24
XN5I out5 tap_out sn5 vss sg13_lv_nmos w=24u l=0.13u ng=12

* DUMMY LOADS
* out5 and tap_div drive the window gate and stages 2 and 4 drive the taps, whose next stage is an
* inverter with 10 fF of wire. Every other output gets the same loads, so the stages stay equal.
xdummy_gate13 dummy_gate13 out3 out1 vdd vss sg13g2_nand2b_1
xdummy_gate4 dummy_gate4 vss tap_out vdd vss sg13g2_nand2b_1
xdummy_tap1 dummy_tap1 out1 vdd vss sg13g2_inv_2
XCdummy_tap1 out1 vss cap_cmim w=2.58u l=2.58u
xdummy_tap3 dummy_tap3 out3 vdd vss sg13g2_inv_2
XCdummy_tap3 out3 vss cap_cmim w=2.58u l=2.58u
xdummy_tap5 dummy_tap5 out5 vdd vss sg13g2_inv_2
XCdummy_tap5 out5 vss cap_cmim w=2.58u l=2.58u

* ESTIMATED WIRE LOADS
* Plain capacitors stand for routing, not for devices.
cw_out1 out1 vss 3f
cw_out2 tap_div vss 3f
cw_out3 out3 vss 3f
cw_out4 tap_out vss 3f
cw_out5 out5 vss 3f
cw_gn0 gn0 vss 10f
cw_gp0 gp0 vss 10f
cw_gn1 gn1 vss 10f
cw_gp1 gp1 vss 10f
cw_gn2 gn2 vss 10f
cw_gp2 gp2 vss 10f
cw_gn3 gn3 vss 10f
cw_gp3 gp3 vss 10f
cw_en_drive en_drive vss 5f
cw_held_drive held_drive vss 5f
.ends ring
