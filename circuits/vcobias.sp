.subckt vcobias vctrl vmid vbp vbn vdd vss

* REPLICA OF THE OUTPUT STAGE
* A diode of output units on a copy of the square-law load settles where
* kA x^2 = kO' (V0 - x)^2 with x = sqrt(I0/kA) and V0 = vdd - Vtn - |Vtp|. Six units against
* the load put x a little under V0/4, where 1/I of the output stage is least curved, and I0 is taken from
* it so that x follows the output headroom over corners.
XMAR vbr vbr vss vss sg13_lv_nmos w=43.2u l=2u ng=8 $ copy of XMA1, so the replica sees the load's square law
XMOR vbr vbr vdd vdd sg13_lv_pmos w=10.8u l=1u ng=6 $ six units of XMO put x a little under V0/4

* CURRENT REFERENCES
XMRM vpb vbr vss vss sg13_lv_nmos w=43.2u l=2u ng=8 $ copy of XMA1 on vbr, carries I0 so that x follows the output headroom
XMBD vpb vpb vdd vdd sg13_lv_pmos w=640u l=3u ng=64 $ copy of the I0 sources, so XMB1 and XMB2 each carry the I0 of XMRM
XMRS vsink vpb vdd vdd sg13_lv_pmos w=160u l=3u ng=16 $ a quarter of I0 for the follower sinks
XMKD vsink vsink vss vss sg13_lv_nmos w=40u l=1u ng=4 $ matches the sinks

* ASYMMETRIC TO SYMMETRIC FOLLOWER
XMF1 vdd vctrl vf1 vss sg13_lv_nmos w=400u l=1.5u ng=40 $ weak inversion, low vgs
XMK1 vf1 vsink vss vss sg13_lv_nmos w=40u l=1u ng=4 $ copy of XMKD, a quarter of I0
XMF2 vdd vmid vf2 vss sg13_lv_nmos w=400u l=1.5u ng=40 $ matches XMF1
XMK2 vf2 vsink vss vss sg13_lv_nmos w=40u l=1u ng=4 $ matches XMK1

* VOLTAGE TO CURRENT CONVERTER
* Each pair device has its own well tied to its source, which removes the body effect. The
* pair's transconductance and XRD share the conversion, so the current swing partly follows I0
* over corners. I1 = I0 - (vf1 - vf2)/(R + 2/gm) flows in XMA1. At ss, 125 C, 1.14 V every
* device stays at least 65 mV out of triode from vctrl 0.44 to 0.74 V.
XMB1 s1 vpb vdd vdd sg13_lv_pmos w=640u l=3u ng=64 $ long, I0 moves 1% over the span
XMB2 s2 vpb vdd vdd sg13_lv_pmos w=640u l=3u ng=64 $ matches XMB1
XMD1 vb1 vf1 s1 s1 sg13_lv_pmos w=480u l=1.5u ng=48 $ moderate inversion, low vsg at the top
XMD2 vb2 vf2 s2 s2 sg13_lv_pmos w=480u l=1.5u ng=48 $ matches XMD1
XRD s1 s2 vss rppd w=4u l=9u $ about 0.6 kohm, shares the conversion with the pair's 2/gm
XMA1 vb1 vb1 vss vss sg13_lv_nmos w=43.2u l=2u ng=8 $ square-law load, long for a clean square law
XMA2 vb2 vb2 vss vss sg13_lv_nmos w=43.2u l=2u ng=8 $ matches XMA1

* OUTPUT STAGE
* The load drives the output units directly, so the output overdrive is V0 - sqrt(I1/kA) and
* the output current rises with vctrl. A follower between them would add a vgs that falls with
* temperature, which widens the current's spread over corners. The branches' noise moves every
* ring stage at once, and the diodes' flicker noise leads it at 1 to 3 MHz, so the branches run
* at 32 leg units' current, 580 uA or more at ss_hot.
XMO vbn vb1 vdd vdd sg13_lv_pmos w=1.8u l=1u m=68
* The diodes are made of the ring's own leg units, so every leg carries a 32nd of the branch
* current at every corner.
XMND vbn vbn vss vss sg13_lv_nmos w=57.6u l=0.26u ng=32 $ 32 NMOS leg units, so each leg carries a 32nd of the branch
XMNM vbp vbn vss vss sg13_lv_nmos w=57.6u l=0.26u ng=32 $ matches XMND
XMPD vbp vbp vdd vdd sg13_lv_pmos w=60.8u l=0.26u ng=32 $ 32 PMOS leg units, so each leg carries a 32nd of the branch

* DECOUPLING
* About 1 pF on each bias net keeps the ring's switching kicks off the starving gates.
XCN vbn vss cap_cmim w=26u l=26u
XCP vdd vbp cap_cmim w=26u l=26u
.ends vcobias
