rintile loop on behavioural blocks at 600 MHz

* PARAMETERS
.param vdd=1.2
.param pump_current=25u
.param vco_gain=0.44e9
.param lock_frequency=600e6
.param lock_vctrl=0.6
.param filter_r=12.5k filter_c1=40p filter_c2=0.9p
.param divide_ratio=12
.param reference_period=20n
.param phase_step=2.5n
.param run_time=4u
.csparam pump_current=pump_current vco_gain=vco_gain divide_ratio=divide_ratio lock_frequency=lock_frequency
.csparam filter_r=filter_r filter_c1=filter_c1 filter_c2=filter_c2
.csparam reference_period=reference_period run_time=run_time vdd=vdd

.include ../circuits/rintile_analog.sp
.include behavioural/refbuf.sp
.include behavioural/biasref.sp
.include behavioural/pfd.sp
.include behavioural/cp.sp
.include behavioural/lpf.sp
.include behavioural/vcobias.sp
.include behavioural/ring.sp
.include behavioural/divider.sp
.include behavioural/outbuf.sp

* SUPPLY
vvdd vdd 0 {vdd}

* REFERENCE
* The first edge at 10 ns starts ring and divider. Every later edge comes phase_step late,
* beginning with the falling edge that closes the pump.
vreference_start reference_source reference_train pulse(0 {vdd} 10n 0.5n 0.5n {reference_period/2 + phase_step - 0.5n} 1)
vreference_train reference_train 0 pulse(0 {vdd} {10n + reference_period + phase_step} 0.5n 0.5n {reference_period/2 - 0.5n} {reference_period})
rreference reference_source ref_in 1k

* CONTROL INPUTS
vband0 band0_source 0 0
vband1 band1_source 0 0
vband2 band2_source 0 0
vband3 band3_source 0 0
vndiv0 ndiv0_source 0 0
vndiv1 ndiv1_source 0 0
vndiv2 ndiv2_source 0 {vdd}
vndiv3 ndiv3_source 0 {vdd}
vring_en ring_en_source 0 pulse(0 {vdd} 8n 100p 100p 1 2)
vdiv_sync div_sync_source 0 pulse(0 {vdd} 8n 100p 100p 1 2)
vcp_en cp_en_source 0 pulse(0 {vdd} {10n + reference_period/2 + phase_step} 100p 100p 1 2)
vpreset preset_source 0 0
vclk_en clk_en_source 0 {vdd}
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
rband3 band3_source band3 1k
rndiv0 ndiv0_source ndiv0 1k
rndiv1 ndiv1_source ndiv1 1k
rndiv2 ndiv2_source ndiv2 1k
rndiv3 ndiv3_source ndiv3 1k
rring_en ring_en_source ring_en 1k
rdiv_sync div_sync_source div_sync 1k
rcp_en cp_en_source cp_en 1k
rpreset preset_source preset 1k
rclk_en clk_en_source clk_en 1k

* LOOP
xtop ref_in clk_out ref_clk fb_clk late vctrl band0 band1 band2 band3 ndiv0 ndiv1 ndiv2 ndiv3
+ ring_en div_sync cp_en preset clk_en vdd 0 rintile_analog
cload clk_out 0 100f
.ic v(vctrl)={lock_vctrl} v(xtop.xlpf.mid)={lock_vctrl}

* PHASE ERROR PROBE
* Integrates up minus dn in ns, so its change over one reference cycle is that cycle's phase error.
bprobe_rate probe_rate 0 v = (v(xtop.up) - v(xtop.dn))/vdd
aprobe probe_rate probe integrate_ns
.model integrate_ns int(gain=1e9 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6)

.option method=trap reltol=1e-4
.tran 20n {run_time} 0 10p
.save v(clk_out) v(vctrl) v(probe)

.control
set num_threads=1
run

* OUTPUT FREQUENCY
let window_start = run_time - 20*reference_period
meas tran edge_first when v(clk_out)=0.6 rise=1 td=$&window_start
meas tran edge_last when v(clk_out)=0.6 rise=240 td=$&window_start
let freq_error_pct = 100*(239/(edge_last - edge_first)/lock_frequency - 1)
set freq_error = "$&freq_error_pct"

* PHASE ERROR PER REFERENCE CYCLE
linearize v(probe)
let cycles = length(v(probe)) - 1
let error_ps = 1e3*(v(probe)[1,cycles] - v(probe)[0,cycles - 1])
let last = length(error_ps) - 1
let lock_error_ps = vecmax(abs(error_ps[last - 19,last]))
let index = last
while index > 0
  if abs(error_ps[index]) > 100
    break
  end
  let index = index - 1
end
* Cycle k ends at (k + 1) reference periods and holds the comparison at k periods + 12.75 ns.
let settle_us = 1e6*((index + 1)*reference_period + 12.75n - 32.75n)

* BANDWIDTH AND PHASE MARGIN
let series_c = filter_c1*filter_c2/(filter_c1 + filter_c2)
let gain = pump_current*vco_gain/divide_ratio/(filter_c1 + filter_c2)
let low = 2*pi*1e4
let high = 2*pi*1e9
let step = 0
while step < 80
  let omega = sqrt(low*high)
  let magnitude = gain*sqrt(1 + (omega*filter_r*filter_c1)^2)/(omega^2*sqrt(1 + (omega*filter_r*series_c)^2))
  if magnitude > 1
    let low = omega
  else
    let high = omega
  end
  let step = step + 1
end
let bandwidth_mhz = omega/(2*pi)/1e6
let phase_margin_deg = (atan(omega*filter_r*filter_c1) - atan(omega*filter_r*series_c) - omega*reference_period/2)*180/pi

echo "lock_error_ps = $&lock_error_ps"
echo "freq_error_pct = $freq_error"
echo "settle_us = $&settle_us"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
