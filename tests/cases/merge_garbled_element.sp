* merge cases: a MOSFET line with three terminals
.subckt garbled in out vss
X0 out in vss vss sg13_lv_nmos w=1u l=0.13u
X1 out in vss sg13_lv_nmos w=1u l=0.13u
.ends garbled
