.subckt ring_behavioural vbp vbn band0 band1 band2 band3 band4 ring_en ref_clk tap_div tap_out vdd vss

* ENABLE RETIMING
aretime [ring_en ref_clk] [enable clock] ring_sense
.model ring_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
arunff enable clock null null run null ring_ff
.model ring_ff d_dff(clk_delay={retime_ckq} set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
arunout [run] [running] ring_drive
.model ring_drive dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* PHASE
* The phase in cycles is ring_f0*(time - stopped) + excess, so that neither integrator grows
* with the cycle count and the relative tolerance never acts on thousands of cycles.
* v(vbp) carries vctrl from vcobias_behavioural, and the band code is not read.
bstop stop_rate vss v = 1 - v(running,vss)
astop stop_rate stopped ring_integrate_ns
.model ring_integrate_ns int(gain=1e9 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6)
bexcess excess_rate vss v = v(running,vss)*(1/(ring_p0 + ring_p1*v(vbp,vss)) - ring_f0)*1e-6
aexcess excess_rate excess ring_integrate_mhz
.model ring_integrate_mhz int(gain=1e6 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6)

* TAPS
* A stopped ring holds tap_div high. Stage 3 first rises 0.8 periods after the enable, and
* stage 4 follows one stage delay after each fall of stage 3, inverted.
btapdiv tap_div vss v = v(vdd,vss)*0.5*(1 + tanh(20*sin(2*pi*(ring_f0*(time - 1e-9*v(stopped,vss)) + v(excess,vss) + 0.2))))
btapout tap_out vss v = v(vdd,vss)*0.5*(1 + tanh(20*sin(2*pi*(ring_f0*(time - 1e-9*v(stopped,vss)) + v(excess,vss) + 0.6))))
.ends ring_behavioural
