.subckt vcobias_behavioural vctrl vmid vbp vbn vdd vss
* vbp passes vctrl to ring_behavioural, which holds the period law.
ebp vbp vss vctrl vss 1
ebn vbn vss vmid vss 1
cinput vctrl vss {vcobias_c}
.ends vcobias_behavioural
