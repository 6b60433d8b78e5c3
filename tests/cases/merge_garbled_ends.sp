* merge cases: .ends names another subcircuit
.subckt garbled in out vss
X0 out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends other
