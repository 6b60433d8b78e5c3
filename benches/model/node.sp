rintile control node: filter with its loads, preset switch and vmid

.include @HEADER@
.include @NETLIST@
.include @CELLS@
@TEMP@

* SUPPLY AND CONTROLS
vvdd vdd 0 @VDD@
vup up 0 0
vup_b up_b 0 @VDD@
vdn dn 0 0
vdn_b dn_b 0 @VDD@
vcp_en cp_en 0 @CP_EN@
vpreset preset 0 @PRESET@

* CONTROL NODE AND ITS LOADS
* The probe source sets vctrl; its AC current gives the node's admittance.
vprobe probe 0 dc @VCTRL@ ac 1
rprobe probe vctrl 1m
xbiasref ibias vmid vdd 0 biasref
xcp up up_b dn dn_b cp_en preset vmid ibias vctrl vdd 0 cp
xlpf vctrl 0 lpf
xvcobias vctrl vmid vbp vbn vdd 0 vcobias
xvmon vctrl vhi vlo vdd 0 vmon
cw_vctrl vctrl 0 20f
cw_vmid vmid 0 20f
cw_ibias ibias 0 20f
cw_vbp vbp 0 10f
cw_vbn vbn 0 10f
cw_vhi vhi 0 10f
cw_vlo vlo 0 10f

.control
op
print v(vmid) i(vprobe)
ac lin 1 10 10
let y_low = -i(vprobe)
print real(y_low) imag(y_low)
ac lin 1 10meg 10meg
let y_high = -i(vprobe)
print real(y_high) imag(y_high)
.endc
.end
