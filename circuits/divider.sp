.subckt divider clk ndiv0 ndiv1 ndiv2 ndiv3 div_sync retime_clk fb_clk vdd vss

* START RETIME
* sync low holds the counter in its reload state and fb_clk low. After sync rises the first
* fb_clk edge follows the N-th rising edge of clock, then one every N.
xsync sync sync_n retime_clk div_sync vdd vdd vss sg13g2_dfrbp_1

* INPUT BUFFER
* The counter counts rising edges of clk. The ring taps stage 3 for it, whose first rise after
* a restart comes eight stage delays after the enable, which holds the restart skew near zero.
XMIP clk_n clk vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 $ sg13g2_inv_2 size, the load the ring tap expects
XMIN clk_n clk vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 $ sg13g2_inv_2 size, with XMIP the load the ring tap expects
XMBP clock clk_n vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 $ drives the counter's clock loads
XMBN clock clk_n vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2

* RIPPLE COUNTER
* Four TSPC toggle stages, each clocked by the rising edge of the one before, hold the count
* c inverted (q = not c). reload forces c = 1 through static devices whatever the clock does,
* so the state holds through a stopped ring, and counting resumes on the first clock edge
* after reload ends.

* stage 0, full rate, forced to q0 = 0
XM0A a0 q0 vdd vdd sg13_lv_pmos w=1u l=0.13u $ three-high pull-up charges x0 in half a period at ss_hot
XM0C b0 reload a0 vdd sg13_lv_pmos w=1u l=0.13u $ opens the pull-up while forced
XM0B x0 clock b0 vdd sg13_lv_pmos w=1u l=0.13u $ clock device next to x0 to avoid charge sharing
XM0D x0 q0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ x0 has a whole clock phase to fall
XM0E x0 reload vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears x0 so y0 cannot fall when reload ends
XM0F y0 clock vdd vdd sg13_lv_pmos w=1u l=0.13u $ precharges y0 well inside half a period
XM0G y0 reload_n vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ holds y0 high, only fights the stack while x0 falls
XM0H y0 x0 c0 vss sg13_lv_nmos w=1.5u l=0.13u $ fast evaluate, this stage runs at the full ring rate
XM0I c0 clock vss vss sg13_lv_nmos w=1.5u l=0.13u $ same as XM0H
XM0J q0 y0 vdd vdd sg13_lv_pmos w=2u l=0.13u $ q0 clocks stage 1 and loads the match stack
XM0K q0 clock d0 vss sg13_lv_nmos w=1.5u l=0.13u $ two-high, matches the XM0J rise
XM0L d0 y0 vss vss sg13_lv_nmos w=1.5u l=0.13u $ same as XM0K
XM0M q0 reload vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds q0 low while the clock is low

* stage 1, forced to q1 = 1, half rate, so small devices except the output
XM1A a1 q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ two-high pull-up of x1, small at half rate
XM1B x1 q0 a1 vdd sg13_lv_pmos w=0.6u l=0.13u $ same as XM1A
XM1D x1 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ a whole phase to fall
XM1F e1 reload vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ blocks the precharge while forced
XM1G y1 q0 e1 vdd sg13_lv_pmos w=0.6u l=0.13u $ same as XM1F
XM1H y1 x1 c1 vss sg13_lv_nmos w=0.8u l=0.13u $ the evaluate sets the ripple delay
XM1I c1 q0 vss vss sg13_lv_nmos w=0.8u l=0.13u $ same as XM1H
XM1E y1 reload vss vss sg13_lv_nmos w=0.3u l=0.13u $ pulls y1 low, so q1 = 1
XM1J q1 y1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ output edges set the ripple delay
XM1K q1 q0 d1 vss sg13_lv_nmos w=1u l=0.13u $ two-high, matches the XM1J rise
XM1L d1 y1 vss vss sg13_lv_nmos w=1u l=0.13u $ same as XM1K

* stage 2, forced to q2 = 1, sized as stage 1
XM2A a2 q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM2B x2 q1 a2 vdd sg13_lv_pmos w=0.6u l=0.13u
XM2D x2 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XM2F e2 reload vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM2G y2 q1 e2 vdd sg13_lv_pmos w=0.6u l=0.13u
XM2H y2 x2 c2 vss sg13_lv_nmos w=0.8u l=0.13u
XM2I c2 q1 vss vss sg13_lv_nmos w=0.8u l=0.13u
XM2E y2 reload vss vss sg13_lv_nmos w=0.3u l=0.13u
XM2J q2 y2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XM2K q2 q1 d2 vss sg13_lv_nmos w=1u l=0.13u
XM2L d2 y2 vss vss sg13_lv_nmos w=1u l=0.13u

* stage 3, forced to q3 = 1, sized as stage 1
XM3A a3 q3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM3B x3 q2 a3 vdd sg13_lv_pmos w=0.6u l=0.13u
XM3D x3 q3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XM3F e3 reload vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM3G y3 q2 e3 vdd sg13_lv_pmos w=0.6u l=0.13u
XM3H y3 x3 c3 vss sg13_lv_nmos w=0.8u l=0.13u
XM3I c3 q2 vss vss sg13_lv_nmos w=0.8u l=0.13u
XM3E y3 reload vss vss sg13_lv_nmos w=0.3u l=0.13u
XM3J q3 y3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XM3K q3 q2 d3 vss sg13_lv_nmos w=1u l=0.13u
XM3L d3 y3 vss vss sg13_lv_nmos w=1u l=0.13u

* TERMINAL COUNT
* match rises while clock is low once every bit set in ndiv is set in c. The count only climbs
* from 1 to N, so that first happens at c = N. Each bit is one parallel pair in the stack, and
* every device in a network has the size of its first device.
XMT0Q m1 q0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ five-high stack must rise in half a period
XMT0N m1 ndiv0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMT1Q m2 q1 m1 vdd sg13_lv_pmos w=1.2u l=0.13u
XMT1N m2 ndiv1 m1 vdd sg13_lv_pmos w=1.2u l=0.13u
XMT2Q m3 q2 m2 vdd sg13_lv_pmos w=1.2u l=0.13u
XMT2N m3 ndiv2 m2 vdd sg13_lv_pmos w=1.2u l=0.13u
XMT3Q m4 q3 m3 vdd sg13_lv_pmos w=1.2u l=0.13u
XMT3N m4 ndiv3 m3 vdd sg13_lv_pmos w=1.2u l=0.13u
XMTK match clock m4 vdd sg13_lv_pmos w=1.2u l=0.13u $ next to match, so the stack cannot share charge onto it while clock is high
XMU0Q match q0 u0 vss sg13_lv_nmos w=0.2u l=0.13u $ weak pull-downs have a whole cycle and keep pulse_n's evaluate safe
XMU0N u0 ndiv0 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMU1Q match q1 u1 vss sg13_lv_nmos w=0.2u l=0.13u
XMU1N u1 ndiv1 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMU2Q match q2 u2 vss sg13_lv_nmos w=0.2u l=0.13u
XMU2N u2 ndiv2 vss vss sg13_lv_nmos w=0.2u l=0.13u
XMU3Q match q3 u3 vss sg13_lv_nmos w=0.2u l=0.13u
XMU3N u3 ndiv3 vss vss sg13_lv_nmos w=0.2u l=0.13u

* pulse_n is the precharged stage of a TSPC flip-flop. It falls on the clock edge after c = N
* and rises with the next falling clock edge, so the reload lasts half a ring period and the
* counter counts again on the following edge.
XMTP pulse_n clock vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ precharges pulse_n and its two gate loads in half a period
XMTH pulse_n sync vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holds pulse_n high while sync is low, when match is low too
XMTM pulse_n match t0 vss sg13_lv_nmos w=1.2u l=0.13u $ discharges pulse_n before the reload clears match
XMTC t0 clock vss vss sg13_lv_nmos w=1.2u l=0.13u $ same as XMTM

* RELOAD
XMRP1 reload pulse_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives nine forcing gates and reload_n
XMRP2 reload sync vdd vdd sg13_lv_pmos w=1u l=0.13u $ same as XMRP1
XMRN1 reload pulse_n r0 vss sg13_lv_nmos w=1.2u l=0.13u $ two-high, slightly wider
XMRN2 r0 sync vss vss sg13_lv_nmos w=1.2u l=0.13u $ same as XMRN1
XMRIP reload_n reload vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ one gate load
XMRIN reload_n reload vss vss sg13_lv_nmos w=0.4u l=0.13u $ one gate load

* OUTPUT
XMFP fb_clk pulse_n vdd vdd sg13_lv_pmos w=3u l=0.13u $ about 30 fF of flip-flop clocks and wire
XMFN fb_clk pulse_n vss vss sg13_lv_nmos w=1.5u l=0.13u $ half the PMOS width for equal edges
.ends divider
