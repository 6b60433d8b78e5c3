.subckt pfd ref_clk fb_clk cp_en up up_b dn dn_b late vdd vss

* INPUT BRIDGES
aclocks [ref_clk fb_clk cp_en] [ref_sensed fb_sensed enable] pfd_sense
.model pfd_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* DETECTOR FLIP-FLOPS
ahigh high pfd_one
.model pfd_one d_pullup(load=0)
aupff high ref_sensed null clear up_q up_qn pfd_ff
adnff high fb_sensed null clear dn_q dn_qn pfd_ff
.model pfd_ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)

* DELAYED RESET
* The reset delay of 0.5 ns sits on the rising edge only, so that the detector is free again
* well before the next comparison.
aboth [up_q dn_q] both pfd_delay
.model pfd_delay d_and(rise_delay=0.5n fall_delay=0.1n)
aclear [both ~enable] clear pfd_gate
.model pfd_gate d_or(rise_delay=1p fall_delay=1p)

* OUTPUT BRIDGES
* ck_ref and ck_fb copy the sensed clocks for the same probes as on the transistor detector.
alow low pfd_zero
.model pfd_zero d_pulldown(load=0)
aoutputs [up_q up_qn dn_q dn_qn low ref_sensed fb_sensed] [up up_b dn dn_b late ck_ref ck_fb] pfd_drive
.model pfd_drive dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends pfd
