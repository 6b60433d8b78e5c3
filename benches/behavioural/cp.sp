.subckt cp up up_b dn dn_b cp_en preset vmid ibias vctrl vdd vss

* PUMP
* pump_current comes from the deck.
bpump vss vctrl i = pump_current*(v(up,vss) - v(dn,vss))/v(vdd,vss)*min(max(v(cp_en,vss)/v(vdd,vss), 0), 1)

* PRESET SWITCH
bpreset vctrl vmid i = 1m*v(vctrl,vmid)*min(max(v(preset,vss)/v(vdd,vss), 0), 1)

* Stands in for the reference diode so that ibias has a DC path.
rbias ibias vdd 1meg
.ends cp
