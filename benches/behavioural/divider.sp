.subckt divider clk ndiv0 ndiv1 ndiv2 ndiv3 div_sync ref_clk fb_clk vdd vss

* START RETIME
ainputs [clk div_sync ref_clk] [clock sync clock_ref] div_sense
.model div_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
asyncff sync clock_ref null null started null div_ff
.model div_ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)

* COUNTER
* divide_ratio comes from the deck, and ndiv is not read.
* The ring clock is held off until the start flip-flop is set, so the count begins at zero
* on the ring's first rising edge.
agate [clock started] gated div_and
.model div_and d_and(rise_delay=1p fall_delay=1p)
acount gated divided div_count
.model div_count d_fdiv(div_factor={divide_ratio} high_cycles={divide_ratio/2} i_count=0 rise_delay=30p fall_delay=30p)
aoutput [divided] [fb_clk] div_drive
.model div_drive dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends divider
