.subckt lpf vctrl vss
* filter_r, filter_c1 and filter_c2 come from the deck.
rseries vctrl mid {filter_r}
cone mid vss {filter_c1}
ctwo vctrl vss {filter_c2}
.ends lpf
