* merge cases: two subcircuits hold devices of the same names on the same nets
.subckt left in out vss
X0 out in vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u
X1 out in vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u
.ends left
.subckt right in out vss
X0 out in vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u
X1 out in vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u
X2 out in vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u
.ends right
X0 out in vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u
Xleft in out vss left
Xright in out vss right
