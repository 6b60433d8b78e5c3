.subckt ring vbp vbn band0 band1 band2 band3 band4 ring_en ref_clk tap_div tap_out vdd vss

* ENABLE RETIMING AND CLEAN STOP
* The latch passes a falling enable only while out5 is low and out2 is high. The window closes
* when out2 falls, three stage delays before out5 rises, so the NAND output is forced high only
* while it is already high and no runt pulse is made. A rising enable reaches the NAND at once
* through en.
xretime en en_n ref_clk ring_en vdd vdd vss sg13g2_dfrbp_1
xwindow window_n out5 out2 vdd vss sg13g2_nand2b_1
xhold held held_n en window_n vdd vdd vss sg13g2_dllr_1
* The NAND takes en and held on parallel devices, which is the OR gate, and each is buffered
* to drive its wide device.
xen_buffer en_drive en vdd vss sg13g2_buf_8
xheld_buffer held_drive held vdd vss sg13g2_buf_8

* BAND GROUP SWITCHES
* The gates of each leg group are switched once for all five stages. A series switch in every
* leg would add 50 devices and a drain-source drop in each stage at 1.14 V, while a gate switch
* only has to settle its group net after a band change. Switch widths follow the group size,
* and a switch wider than 2 um is drawn in 2 um fingers.
xband0_n band0_n band0 vdd vss sg13g2_inv_1
xband1_n band1_n band1 vdd vss sg13g2_inv_1
xband2_n band2_n band2 vdd vss sg13g2_inv_1
xband3_n band3_n band3 vdd vss sg13g2_inv_1
xband4_n band4_n band4 vdd vss sg13g2_inv_1
XMNS0 gn0 band0 vbn vss sg13_lv_nmos w=0.5u l=0.13u
XMNO0 gn0 band0_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPS0 gp0 band0_n vbp vdd sg13_lv_pmos w=1u l=0.13u
XMPO0 gp0 band0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMNS1 gn1 band1 vbn vss sg13_lv_nmos w=1u l=0.13u
XMNO1 gn1 band1_n vss vss sg13_lv_nmos w=1u l=0.13u
XMPS1 gp1 band1_n vbp vdd sg13_lv_pmos w=2u l=0.13u
XMPO1 gp1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNS2 gn2 band2 vbn vss sg13_lv_nmos w=2u l=0.13u
XMNO2 gn2 band2_n vss vss sg13_lv_nmos w=1u l=0.13u
XMPS2 gp2 band2_n vbp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMPO2 gp2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNS3 gn3 band3 vbn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMNO3 gn3 band3_n vss vss sg13_lv_nmos w=1u l=0.13u
XMPS3 gp3 band3_n vbp vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMPO3 gp3 band3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMNS4 gn4 band4 vbn vss sg13_lv_nmos w=8u l=0.13u ng=4
XMNO4 gn4 band4_n vss vss sg13_lv_nmos w=1u l=0.13u
XMPS4 gp4 band4_n vbp vdd sg13_lv_pmos w=16u l=0.13u ng=8
XMPO4 gp4 band4 vdd vdd sg13_lv_pmos w=1u l=0.13u
* vbp sits only 0.45 to 0.6 V above vss, where a PMOS switch alone is barely on at ss, so its
* channel noise on the group gates would lead the bias noise and its group net would take tens of
* ns to follow vbp. Each p-group switch has an NMOS on band beside it, sized as the n-group switch.
XMPT0 gp0 band0 vbp vss sg13_lv_nmos w=0.5u l=0.13u
XMPT1 gp1 band1 vbp vss sg13_lv_nmos w=1u l=0.13u
XMPT2 gp2 band2 vbp vss sg13_lv_nmos w=2u l=0.13u
XMPT3 gp3 band3 vbp vss sg13_lv_nmos w=4u l=0.13u ng=2
XMPT4 gp4 band4 vbp vss sg13_lv_nmos w=8u l=0.13u ng=4

* STAGE 1, NAND
* The series NMOS pair of the NAND is twice as wide as a stage's NMOS to keep the stages equal.
xlegs1 sp1 sn1 vbp vbn gp0 gp1 gp2 gp3 gp4 gn0 gn1 gn2 gn3 gn4 vdd vss ring_legs
XP1A out1 out5 sp1 vdd sg13_lv_pmos w=48u l=0.13u ng=24
XP1E out1 en_drive stop1 vdd sg13_lv_pmos w=2u l=0.13u
XP1H stop1 held_drive sp1 vdd sg13_lv_pmos w=2u l=0.13u
XN1A out1 out5 nand1 vss sg13_lv_nmos w=48u l=0.13u ng=24
XN1E nand1 en_drive sn1 vss sg13_lv_nmos w=48u l=0.13u ng=24
XN1H nand1 held_drive sn1 vss sg13_lv_nmos w=48u l=0.13u ng=24

* STAGES 2 TO 5
xstage2 out1 out2 vbp vbn gp0 gp1 gp2 gp3 gp4 gn0 gn1 gn2 gn3 gn4 vdd vss ring_stage
xstage3 out2 tap_div vbp vbn gp0 gp1 gp2 gp3 gp4 gn0 gn1 gn2 gn3 gn4 vdd vss ring_stage
xstage4 tap_div tap_out vbp vbn gp0 gp1 gp2 gp3 gp4 gn0 gn1 gn2 gn3 gn4 vdd vss ring_stage
xstage5 tap_out out5 vbp vbn gp0 gp1 gp2 gp3 gp4 gn0 gn1 gn2 gn3 gn4 vdd vss ring_stage

* DUMMY LOADS
* out5 and out2 drive the window gate, and stages 3 and 4 drive the taps, whose next stage is an
* inverter with 10 fF of wire. Every other output gets the same loads, so the stages stay equal.
xdummy_gate13 dummy_gate13 tap_div out1 vdd vss sg13g2_nand2b_1
xdummy_gate4 dummy_gate4 vss tap_out vdd vss sg13g2_nand2b_1
xdummy_tap1 dummy_tap1 out1 vdd vss sg13g2_inv_2
XCdummy_tap1 out1 vss cap_cmim w=2.58u l=2.58u
xdummy_tap2 dummy_tap2 out2 vdd vss sg13g2_inv_2
XCdummy_tap2 out2 vss cap_cmim w=2.58u l=2.58u
xdummy_tap5 dummy_tap5 out5 vdd vss sg13g2_inv_2
XCdummy_tap5 out5 vss cap_cmim w=2.58u l=2.58u

.ends ring

.subckt ring_stage in out vbp vbn gp0 gp1 gp2 gp3 gp4 gn0 gn1 gn2 gn3 gn4 vdd vss
xlegs sp sn vbp vbn gp0 gp1 gp2 gp3 gp4 gn0 gn1 gn2 gn3 gn4 vdd vss ring_legs
XP out in sp vdd sg13_lv_pmos w=48u l=0.13u ng=24 $ wide enough that the legs set the delay
XN out in sn vss sg13_lv_nmos w=24u l=0.13u ng=12
.ends ring_stage

.subckt ring_legs sp sn vbp vbn gp0 gp1 gp2 gp3 gp4 gn0 gn1 gn2 gn3 gn4 vdd vss
* Half-unit legs at twice the minimum length for flicker noise, 7 fixed and groups of 1, 2, 4, 8
* and 16, so band b runs on 7 + b half units. An off dummy ends each row beside the fixed legs.
XPX sp vdd vdd vdd sg13_lv_pmos w=1.9u l=0.26u ng=1
XPF sp vbp vdd vdd sg13_lv_pmos w=1.9u l=0.26u ng=1 m=7
XPB0 sp gp0 vdd vdd sg13_lv_pmos w=1.9u l=0.26u ng=1 m=1
XPB1 sp gp1 vdd vdd sg13_lv_pmos w=1.9u l=0.26u ng=1 m=2
XPB2 sp gp2 vdd vdd sg13_lv_pmos w=1.9u l=0.26u ng=1 m=4
XPB3 sp gp3 vdd vdd sg13_lv_pmos w=1.9u l=0.26u ng=1 m=8
XPB4 sp gp4 vdd vdd sg13_lv_pmos w=1.9u l=0.26u ng=1 m=16
XNX sn vss vss vss sg13_lv_nmos w=1.8u l=0.26u ng=1
XNF sn vbn vss vss sg13_lv_nmos w=1.8u l=0.26u ng=1 m=7
XNB0 sn gn0 vss vss sg13_lv_nmos w=1.8u l=0.26u ng=1 m=1
XNB1 sn gn1 vss vss sg13_lv_nmos w=1.8u l=0.26u ng=1 m=2
XNB2 sn gn2 vss vss sg13_lv_nmos w=1.8u l=0.26u ng=1 m=4
XNB3 sn gn3 vss vss sg13_lv_nmos w=1.8u l=0.26u ng=1 m=8
XNB4 sn gn4 vss vss sg13_lv_nmos w=1.8u l=0.26u ng=1 m=16
.ends ring_legs
