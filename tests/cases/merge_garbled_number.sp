* merge cases: a drain area that is not a number
.subckt garbled in out vss
X0 out in vss vss sg13_lv_nmos ad=0.2p pd=1.6u w=1u l=0.13u
X1 out in vss vss sg13_lv_nmos ad=0.2q pd=1.6u w=1u l=0.13u
.ends garbled
