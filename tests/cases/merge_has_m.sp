* merge cases: a device that already has m
.subckt counted in out vss
X0 out in vss vss sg13_lv_nmos w=1u l=0.13u m=2
.ends counted
