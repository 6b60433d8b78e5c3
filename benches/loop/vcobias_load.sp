rintile vcobias input load on vctrl

.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}

* PROBE
* The probe source sets vctrl, and its AC current gives vcobias's input admittance.
vprobe probe 0 dc @VCTRL@ ac 1
rprobe probe vctrl 1m
xvcobias vctrl vmid vbp vbn vdd 0 vcobias
cw_vbp vbp 0 10f
cw_vbn vbn 0 10f

.control
op
ac lin 1 10meg 10meg
let y_input = -i(vprobe)
print real(y_input) imag(y_input)
.endc
.end
