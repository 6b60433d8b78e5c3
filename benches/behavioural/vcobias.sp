.subckt vcobias vctrl vmid vbp vbn vdd vss
* The behavioural ring reads vctrl from vbp.
ebp vbp vss vctrl vss 1
ebn vbn vss vmid vss 1
.ends vcobias
