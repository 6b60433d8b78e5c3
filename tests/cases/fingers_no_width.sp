* finger width cases: XMN1 has no width
.subckt no_width in out vdd vss
XMP1 out in vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN1 out in vss vss sg13_lv_nmos l=0.13u ng=2
.ends no_width
