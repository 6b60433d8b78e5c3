* vctrl monitor thresholds
.include @HEADER@
.include @NETLIST@
.option method=trap

Vdd vdd 0 @VDD@

* SLOW VCTRL RAMP THROUGH 1 KOHM
* 2.5 mV/us, so the comparators' delay of about 250 ns moves a threshold by under 1 mV.
Vramp ramp 0 pwl(0 0.6 2u 0.6 122u 0.9 362u 0.3 482u 0.6)
Rramp ramp vctrl 1k
xvmon vctrl vhi vlo vdd 0 vmon
cw_vctrl vctrl 0 20f

* CONTROLLER INPUT LOADS
Xloadhi vhi_in vhi vdd 0 sg13g2_inv_1
Xloadlo vlo_in vlo vdd 0 sg13g2_inv_1
cw_vhi vhi 0 10f
cw_vlo vlo 0 10f

.tran 50n 482u 0 50n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata vmon.txt v(vhi) v(vlo)
meas tran high_rise_v find v(vctrl) when v(vhi)=@HALF@ rise=1
meas tran high_fall_v find v(vctrl) when v(vhi)=@HALF@ fall=1
meas tran low_fall_v find v(vctrl) when v(vlo)=@HALF@ rise=1
meas tran low_rise_v find v(vctrl) when v(vlo)=@HALF@ fall=1
meas tran supply avg i(Vdd) from=2u to=482u
let current = -1e6*supply
echo current_ua = $&current
.endc
.end
