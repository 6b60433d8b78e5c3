* merge cases: three fingers of one NMOS, one drawn the other way round and one with its width
* in other units, beside devices that differ in gate, length or model
.subckt known in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.3p ps=2.2u w=1u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.3p pd=2.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X2 out vdd vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0
X3 out in vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.5p ps=3.2u w=2u l=0.13u pre_layout=0
X4 out in vss vss sg13_lv_nmos ad=0.4p pd=2.6u as=0.2p ps=1.6u w=1e-6 l=0.13u pre_layout=0
X5 out vss cap_cmim l=2u w=2u
X6 vdd in out vdd sg13_lv_pmos ad=0.5p pd=3.2u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X7 out in vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.26u pre_layout=0
X8 out in vss vss sg13_lv_pmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0
.ends known
