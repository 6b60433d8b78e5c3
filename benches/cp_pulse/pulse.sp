* charge pump pulses into the loop filter
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/cp_pulse/bias.sp
.option method=trap @OPTIONS@

Vdd vdd 0 @VDD@

* CONTROL THROUGH 1 KOHM
Vup up_src 0 pwl(@UP@)
Vupb up_b_src 0 pwl(@UPB@)
Vdn dn_src 0 pwl(@DN@)
Vdnb dn_b_src 0 pwl(@DNB@)
Ven cp_en_src 0 pwl(@EN@)
Vpre preset_src 0 0
Rup up_src up 1k
Rupb up_b_src up_b 1k
Rdn dn_src dn 1k
Rdnb dn_b_src dn_b 1k
Ren cp_en_src cp_en 1k
Rpre preset_src preset 1k

* PUMP AND FILTER
xcp up up_b dn dn_b cp_en preset vmid ibias vctrl vdd 0 cp
xlpf vctrl 0 lpf

* TOP-LEVEL WIRE LOADS
cw_up up 0 10f
cw_up_b up_b 0 10f
cw_dn dn 0 10f
cw_dn_b dn_b 0 10f
cw_vctrl vctrl 0 20f

* The filter starts at 0.6 V with the pump open, so the first close follows an open pump at rest.
.ic v(vctrl)=0.6 v(xlpf.mid)=0.6

.save v(vctrl) @PLATES@
.tran 10p @STOP@ 0 @TMAX@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let ifilter = @PLATE_SUM@
wrdata pulse.txt ifilter v(vctrl)
.endc
.end
