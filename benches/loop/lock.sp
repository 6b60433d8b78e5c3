rintile closed loop at 600 MHz, N = 12, from preset codes and vctrl

.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @CELLS@

* SUPPLIES
vvdd vdd 0 {vdd}
vroot vdd_root 0 {vdd}

* REFERENCE
* The edge at 10 ns starts ring and divider, and the pump closes at 23 ns. The script lists every
* later edge, with the phase or frequency step.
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

* IP AND OUTPUT LOAD
* The buffer stands for the tile's clock root, which has its own supply.
xtop ref_in clk_out ref_clk fb_clk late vhi vlo vctrl band0 band1 band2 band3 band4
+ ndiv0 ndiv1 ndiv2 ndiv3 ring_en div_sync cp_en preset clk_en vdd 0 rintile_analog
cload clk_out 0 100f
xroot root_out clk_out vdd_root 0 sg13g2_buf_16
cvhi vhi 0 5f
cvlo vlo 0 5f
cw_late late 0 5f

* PRESET FILTER VOLTAGE
* mid is the node between the zero resistor and C1 inside lpf.
.ic v(vctrl)=@VCTRL@ v(xtop.xlpf.mid)=@VCTRL@

.option method=trap
.tran 0.1n @STOP@ 0 @MAXSTEP@
.save v(@REF@) v(@FB@) v(clk_out) v(vctrl) i(vvdd)

.control
set wr_singlescale
set wr_vecnames
run
rusage all
meas tran supply_current avg i(vvdd) from=@POWER_FROM@ to=@POWER_TO@
wrdata @WAVE@ v(@REF@) v(@FB@) v(clk_out) v(vctrl)
.endc
.end
