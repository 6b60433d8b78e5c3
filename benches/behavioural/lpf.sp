.subckt lpf vctrl vss
rseries vctrl mid {filter_r}
cone mid vss {filter_c1}
ctwo vctrl vss {filter_c2}
.ends lpf
