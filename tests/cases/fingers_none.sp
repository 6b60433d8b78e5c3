* finger width cases: no MOSFET
.subckt none in out vss
XR1 in out vss rppd w=1u l=10u
Xbuf out in vdd vss sg13g2_buf_1
.ends none
