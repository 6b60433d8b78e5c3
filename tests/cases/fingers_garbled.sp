* finger width cases: XMN1 has no number for its width
.subckt garbled in out vdd vss
XMP1 out in vdd vdd sg13_lv_pmos w=2u l=0.13u
XMN1 out in vss vss sg13_lv_nmos w=1.2x l=0.13u
.ends garbled
