.subckt vcobias vctrl vmid vbp vbn vdd vss

* REPLICA OF THE OUTPUT STAGE
* The replica output device feeds its own square-law load, so the loop settles where
* kA x^2 = kO' (V0 - x)^2 with x = sqrt(I0/kA). The replica device is sized for x near V0/4,
* where 1/I of the output stage is least curved, and I0 is taken from it so that x follows the
* output headroom over corners. The loop has no zero-current state because vgr falls to vss
* when the follower carries no current, which turns XMOR on.
XMAR vbr vbr vss vss sg13_lv_nmos w=5.4u l=2u $ copy of MA1
XMFR vdd vbr vgr vss sg13_lv_nmos w=60u l=1u ng=6 $ copy of XMFO
XMKR vgr vsink vss vss sg13_lv_nmos w=20u l=2u $ copy of XMKO
XMOR vbr vgr vdd vdd sg13_lv_pmos w=1.8u l=1u $ one unit of XMO, wider than kA/9 to center the fit

* CURRENT REFERENCES
XMRM vpb vbr vss vss sg13_lv_nmos w=5.4u l=2u $ copy of MA1, carries I0
XMBD vpb vpb vdd vdd sg13_lv_pmos w=40u l=1u $ copy of the I0 sources
XMRS vsink vpb vdd vdd sg13_lv_pmos w=20u l=1u $ I0/2 for the follower sinks
XMKD vsink vsink vss vss sg13_lv_nmos w=20u l=2u $ low overdrive, sinks saturate at 0.1 V

* ASYMMETRIC TO SYMMETRIC FOLLOWER
* Wide followers at I0/4 keep vgs near 0.2 V, which holds vf1 above the sink's saturation at
* vctrl = 0.36 V and leaves the converter pair saturated.
XMF1 vdd vctrl vf1 vss sg13_lv_nmos w=100u l=1u ng=10 $ weak inversion, low vgs
XMK1 vf1 vsink vss vss sg13_lv_nmos w=10u l=2u $ I0/4
XMF2 vdd vmid vf2 vss sg13_lv_nmos w=100u l=1u ng=10 $ matches XMF1
XMK2 vf2 vsink vss vss sg13_lv_nmos w=10u l=2u $ matches XMK1

* VOLTAGE TO CURRENT CONVERTER
* Each pair device has its own well tied to its source, which removes the body effect and
* keeps the branch inside 1.14 V at vctrl = 0.84 V. I1 = I0 - (vf1 - vf2)/R flows in MA1.
XMB1 s1 vpb vdd vdd sg13_lv_pmos w=40u l=1u $ I0, low saturation voltage
XMB2 s2 vpb vdd vdd sg13_lv_pmos w=40u l=1u $ I0
XMD1 vb1 vf1 s1 s1 sg13_lv_pmos w=20u l=1u ng=2 $ narrow enough that vb1 leaves it saturated at 0.36 V
XMD2 vb2 vf2 s2 s2 sg13_lv_pmos w=20u l=1u ng=2 $ matches XMD1
XRD s1 s2 vss rppd w=0.5u l=9u $ sets the current ratio, about 1.45 at tt
XMA1 vb1 vb1 vss vss sg13_lv_nmos w=5.4u l=2u $ square-law load, long for a clean square law
XMA2 vb2 vb2 vss vss sg13_lv_nmos w=5.4u l=2u $ matches XMA1

* OUTPUT STAGE
* The follower drops vb1 by one vgs, so the output overdrive is V0 - sqrt(I1/kA) and the
* output current rises with vctrl. Both output branches carry at least 250 uA at every corner and
* 1 um devices, because their noise moves every ring stage at once.
XMFO vdd vb1 vg vss sg13_lv_nmos w=60u l=1u ng=6 $ wide, holds vg above the sink's saturation at 0.84 V
XMKO vg vsink vss vss sg13_lv_nmos w=20u l=2u $ I0/2
XMO vbn vg vdd vdd sg13_lv_pmos w=1.8u l=1u m=18 $ 18 replica units, 275 uA at ss_hot and 0.36 V, 560 uA at tt and vmid
XMND vbn vbn vss vss sg13_lv_nmos w=45u l=1u ng=9 $ reference of the NMOS starving legs
XMNM vbp vbn vss vss sg13_lv_nmos w=45u l=1u ng=9 $ matches XMND
XMPD vbp vbp vdd vdd sg13_lv_pmos w=109.5u l=1u ng=12 $ reference of the PMOS starving legs

* DECOUPLING
* About 1 pF on each bias net keeps the ring's switching kicks off the starving gates.
XCN vbn vss cap_cmim w=26u l=26u
XCP vdd vbp cap_cmim w=26u l=26u
.ends vcobias
