.subckt ring vbp vbn band0 band1 band2 band3 ring_en ref_clk tap_div tap_out vdd vss

* RESTART RETIME
aretime [ring_en ref_clk] [enable clock] ring_sense
.model ring_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
arunff enable clock null null run null ring_ff
.model ring_ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)
arunout [run] [running] ring_drive
.model ring_drive dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* PHASE INTEGRATORS
* lock_frequency, lock_vctrl and vco_gain come from the deck, and the band code is not read.
* Phase is kept as lock_frequency*(time - stopped) + excess, so that both integrators stay small
* and the simulator's relative tolerance never acts on thousands of cycles.
bstop stop_rate vss v = 1 - v(running,vss)
astop stop_rate stopped ring_integrate_ns
.model ring_integrate_ns int(gain=1e9 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6)
* The period is a straight line in vctrl with slope vco_gain at lock_frequency.
bexcess excess_rate vss v = v(running,vss)*lock_frequency*(1/(1 - vco_gain*(v(vbp,vss) - lock_vctrl)/lock_frequency) - 1)*1e-6
aexcess excess_rate excess ring_integrate_mhz
.model ring_integrate_mhz int(gain=1e6 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6)

* TAPS
btapdiv tap_div vss v = v(vdd,vss)*0.5*(1 + tanh(20*sin(2*pi*(lock_frequency*(time - 1e-9*v(stopped,vss)) + v(excess,vss) - 0.05))))
btapout tap_out vss v = v(vdd,vss)*0.5*(1 + tanh(20*sin(2*pi*(lock_frequency*(time - 1e-9*v(stopped,vss)) + v(excess,vss) - 0.05))))
.ends ring
