* merge cases: of three fingers only two carry junction values, and only one carries ps
.subckt partial in out vss
X0 out in vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p w=1u l=0.13u
X1 out in vss vss sg13_lv_nmos w=1u l=0.13u
X2 vss in out vss sg13_lv_nmos ad=0.3p pd=2u as=0.6p ps=3u w=1u l=0.13u
.ends partial
