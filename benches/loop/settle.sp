rintile settling run at 600 MHz, N = 12, behavioural ring, vcobias and divider

.include @HEADER@
.include @NETLIST@
.include @CELLS@
.include @ROOT@/benches/behavioural/ring.sp
.include @ROOT@/benches/behavioural/vcobias.sp
.include @ROOT@/benches/behavioural/divider.sp
.include @TOP@

* FITTED BLOCKS
.param ring_p0=@RING_P0@ ring_p1=@RING_P1@ ring_f0=600e6
.param retime_ckq=@RETIME_CKQ@ divide_ratio=12 divider_delay=@DIVIDER_DELAY@
.param vcobias_c=@VCOBIAS_C@

* SUPPLY
vvdd vdd 0 {vdd}

* REFERENCE
* The edge at 10 ns starts ring and divider, and every later edge comes 2.5 ns late.
vreference reference_source 0 @REFERENCE@
rreference reference_source ref_in 1k

* CONTROL INPUTS
vband0 band0_source 0 @BAND0@
vband1 band1_source 0 @BAND1@
vband2 band2_source 0 @BAND2@
vband3 band3_source 0 @BAND3@
vband4 band4_source 0 @BAND4@
vndiv0 ndiv0_source 0 0
vndiv1 ndiv1_source 0 0
vndiv2 ndiv2_source 0 {vdd}
vndiv3 ndiv3_source 0 {vdd}
vring_en ring_en_source 0 pulse(0 {vdd} 8n 100p 100p 1 2)
vdiv_sync div_sync_source 0 pulse(0 {vdd} 8n 100p 100p 1 2)
vcp_en cp_en_source 0 pulse(0 {vdd} 23n 100p 100p 1 2)
vpreset preset_source 0 0
vclk_en clk_en_source 0 {vdd}
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
rband3 band3_source band3 1k
rband4 band4_source band4 1k
rndiv0 ndiv0_source ndiv0 1k
rndiv1 ndiv1_source ndiv1 1k
rndiv2 ndiv2_source ndiv2 1k
rndiv3 ndiv3_source ndiv3 1k
rring_en ring_en_source ring_en 1k
rdiv_sync div_sync_source div_sync 1k
rcp_en cp_en_source cp_en 1k
rpreset preset_source preset 1k
rclk_en clk_en_source clk_en 1k

* IP
xtop ref_in clk_out ref_clk fb_clk late vhi vlo vctrl band0 band1 band2 band3 band4
+ ndiv0 ndiv1 ndiv2 ndiv3 ring_en div_sync cp_en preset clk_en vdd 0 rintile_settle
cvhi vhi 0 5f
cvlo vlo 0 5f
cw_late late 0 5f

* PRESET FILTER VOLTAGE
.ic v(vctrl)=@VCTRL@ v(xtop.xlpf.mid)=@VCTRL@

.option method=trap
.tran 0.1n @STOP@ 0 @MAXSTEP@
.save v(ref_clk) v(fb_clk) v(vctrl)

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata @WAVE@ v(ref_clk) v(fb_clk) v(vctrl)
.endc
.end
