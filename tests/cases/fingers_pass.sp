* finger width cases: every finger within 10 um
.subckt pass in out bias vdd vss
XMP1 out in vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 $ two fingers of 10 um
XMP2 out in vdd vdd sg13_lv_pmos w=1.8e-06 l=1.3e-07 ng=1 m=4
XMN1 out in vss vss SG13_LV_NMOS
+ w = 10.0009u l=0.13u $ inside the 1 nm tolerance
XMN2 out bias vss vss sg13_lv_nmos l=2u
* a comment between a line and its continuation
+ w=0.045m ng=5
Xinv out_n out vdd vss sg13g2_inv_1
XC1 out vss cap_cmim w=30u l=30u
.ends pass

XMH1 d g s b sg13_hv_nmos w=8000n l=0.45u
