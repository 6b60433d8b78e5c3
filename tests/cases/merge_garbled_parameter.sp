* merge cases: a parameter without a value
.subckt garbled in out vss
X0 out in vss vss sg13_lv_nmos w=1u l=
.ends garbled
