* finger width cases: XMN2 is one finger of 12 um
.subckt wide in out vdd vss
XMP1 out in vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMN1 out in mid vss sg13_lv_nmos w=6u l=0.13u
XMN2 mid in vss vss sg13_lv_nmos
+ w=12u l=0.13u m=2
.ends wide
