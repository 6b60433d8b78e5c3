rintile control node: leakage of each block on vctrl with the pump open

.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLY AND CONTROLS
vvdd vdd 0 @VDD@
vup up 0 0
vup_b up_b 0 @VDD@
vdn dn 0 0
vdn_b dn_b 0 @VDD@
vcp_en cp_en 0 0
vpreset preset 0 0

* CONTROL NODE AND ITS LOADS
* Each block takes vctrl through a probe of its own, so each probe's current is one block's
* leakage.
vvctrl vctrl 0 @VCTRL@
vprobe_pump vctrl vctrl_pump 0
vprobe_filter vctrl vctrl_filter 0
vprobe_vmon vctrl vctrl_vmon 0
vprobe_vcobias vctrl vctrl_vcobias 0
xbiasref ibias vmid vdd 0 biasref
xcp up up_b dn dn_b cp_en preset vmid ibias vctrl_pump vdd 0 cp
xlpf vctrl_filter 0 lpf
xvmon vctrl_vmon vhi vlo vdd 0 vmon
xvcobias vctrl_vcobias vmid vbp vbn vdd 0 vcobias
cw_vmid vmid 0 20f
cw_ibias ibias 0 20f
cw_vbp vbp 0 10f
cw_vbn vbn 0 10f
cw_vhi vhi 0 10f
cw_vlo vlo 0 10f

.control
op
let leak_pump_a = -i(vprobe_pump)
let leak_filter_a = -i(vprobe_filter)
let leak_vmon_a = -i(vprobe_vmon)
let leak_vcobias_a = -i(vprobe_vcobias)
print leak_pump_a leak_filter_a leak_vmon_a leak_vcobias_a
.endc
.end
