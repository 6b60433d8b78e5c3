.subckt divider_behavioural clk ndiv0 ndiv1 ndiv2 ndiv3 div_sync ref_clk fb_clk vdd vss

* START RETIME
xretime div_sync ref_clk counting vdd vss retime_behavioural

* PHASE
* clk carries the ring's frequency in GHz. The phase in output cycles is
* ring_f0/divide_ratio*(time - held) + excess, so that neither integrator grows with the cycle
* count and the relative tolerance never acts on hundreds of cycles. held counts the ns before
* the start. divide_ratio comes from the deck, and ndiv is not read.
bheld vss held i = (1 - v(counting,vss))*u(time - 1e-15)
cheld held vss 1e-9
rheld held vss 1e12
bexcess vss excess i = 1e-6*v(counting,vss)*(1e9*v(clk,vss) - ring_f0)/divide_ratio
cexcess excess vss 1u
rexcess excess vss 1e12

* OUTPUT
* The phase is taken divider_delay back at the ring's present frequency. A restart's first edge
* comes N - 0.2 ring periods after the enable, and fb_clk rises on every later N-th ring period.
* The sine keeps the node small, since the phase itself grows to hundreds of cycles. Output is
* held low until 15 ns after the start, inside the square wave's first low half, so the start
* makes no edge. pulse_n edges last about 2.6 ps from 10 to 90%, as the gated ring edge's did.
bwave wave vss v = sin(2*pi*(ring_f0/divide_ratio*1e-9*(1e9*time - v(held,vss)) + v(excess,vss)
+ - 1e9*v(clk,vss)/divide_ratio*divider_delay + 0.2/divide_ratio))
bpulse pulse_n vss v = v(vdd,vss)*(1 - 0.25*(1 + tanh(2*(1e9*time - v(held,vss) - 15)))
+ *(1 + tanh(v(wave,vss)*divide_ratio/(2*pi*ring_f0*1.2e-12))))

* TIME STEP GUIDE
* The edge is computed rather than integrated, so no device sees it coming, and a long time step
* would step over it. distance is the square of the time to the next rising edge in units of
* (10 ps)^2, and the guide's bumps of 1 ns down to 10 ps about each edge hold the time step
* to a fraction of their widths through their truncation error.
bdistance distance vss v = 2.0264e5*(1 - cos(2*pi*(ring_f0/divide_ratio*1e-9*(1e9*time - v(held,vss))
+ + v(excess,vss) - 1e9*v(clk,vss)/divide_ratio*divider_delay + 0.2/divide_ratio)))
bguide guide vss v = exp(-v(distance,vss)/1e4) + exp(-v(distance,vss)/900) + exp(-v(distance,vss)/100)
+ + exp(-v(distance,vss)/9) + exp(-v(distance,vss))
cguide guide vss 1n

* A copy of the divider's output inverter drives fb_clk, because the detector's launch
* flip-flop's clock-to-Q follows the edge rate at its pin: an ideal source there read 24 ps
* more static phase error at tt.
XMFP fb_clk pulse_n vdd vdd sg13_lv_pmos w=3u l=0.13u
XMFN fb_clk pulse_n vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends divider_behavioural
