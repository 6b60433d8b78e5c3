.subckt ring_behavioural vbp vbn band0 band1 band2 band3 band4 ring_en ref_clk tap_div tap_out vdd vss

* ENABLE RETIMING
xretime ring_en ref_clk running vdd vss retime_behavioural

* FREQUENCY
* tap_div carries the ring's frequency in GHz, and 0 while it is stopped, so that the divider
* integrates the phase and no ring edge is simulated. v(vbp) carries vctrl from vcobias_behavioural,
* and the band code is not read.
bfrequency tap_div vss v = v(running,vss)*1e-9/(ring_p0 + ring_p1*v(vbp,vss))

* outbuf is left out of the settling run.
rtap_out tap_out vss 1meg
.ends ring_behavioural
