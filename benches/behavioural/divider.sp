.subckt divider_behavioural clk ndiv0 ndiv1 ndiv2 ndiv3 div_sync ref_clk fb_clk vdd vss

* START RETIME
ainputs [clk div_sync ref_clk] [clock sync clock_ref] div_sense
.model div_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
asyncff sync clock_ref null null started null div_ff
.model div_ff d_dff(clk_delay={retime_ckq} set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)

* COUNTER
* divide_ratio comes from the deck, and ndiv is not read. The counter takes falling edges of
* clk, which a stopped ring holds high, and opens a window from the N-th fall to the next, so
* that the N-th rise of clk passes while the window is open.
agate [~clock started] falls div_and
.model div_and d_and(rise_delay=1p fall_delay=1p)
acount falls window div_count
.model div_count d_fdiv(div_factor={divide_ratio} high_cycles=1 i_count=1 rise_delay=1p fall_delay=1p)
awindow [window] [open] div_drive
.model div_drive dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* OUTPUT
* fb_clk takes its rising edge from clk itself, since a digital edge would move by up to a time
* step. The line delays it by divider_delay. A copy of the divider's output inverter drives
* fb_clk, because the detector's launch flip-flop's clock-to-Q follows the edge rate at its pin:
* an ideal source there read 24 ps more static phase error at tt.
bgated gated vss v = v(open,vss)*v(clk,vss)/v(vdd,vss)
* The load holds the time step fine through the gated edge alone, which the delay line samples.
cgated gated vss 10f
tdelay gated vss delayed vss z0=1k td={divider_delay}
rdelay delayed vss 1k
boutput pulse_n vss v = v(vdd,vss)*0.5*(1 - tanh(20*(v(delayed,vss) - 0.5)))
XMFP fb_clk pulse_n vdd vdd sg13_lv_pmos w=3u l=0.13u
XMFN fb_clk pulse_n vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends divider_behavioural
