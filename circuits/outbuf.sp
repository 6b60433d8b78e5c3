.subckt outbuf tap clk_en clk_out vdd vss

* TAP INVERTERS
* The tap's slow edges meet a threshold near vdd/2 in the first inverter, so the duty cycle
* is set there and by the ring. The second one keeps clk_out in phase with the tap, so a
* stopped ring leaves clk_out low just as clk_en does.
XMAP tap_n tap vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 $ sg13g2_inv_2 size, the load the ring tap expects
XMAN tap_n tap vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 $ kit p/n ratio, threshold near vdd/2
XMBP tap_p tap_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ drives the gate's clock input, about 4 fF
XMBN tap_p tap_n vss vss sg13_lv_nmos w=1u l=0.13u

* CLOCK GATE
* The latch is open while tap_p is low, so clk_en takes effect between pulses.
xgate gated tap_p clk_en vdd vss sg13g2_lgcp_1

* DRIVER
XMCP gated_n gated vdd vdd sg13_lv_pmos w=3u l=0.13u $ fan-out of four from the gate's inv_1 output
XMCN gated_n gated vss vss sg13_lv_nmos w=2u l=0.13u
* The last stage is skewed towards its PMOS. With the kit's p/n ratio throughout, the gate
* and the inverters rise slower than they fall and take 1.1 to 1.9% off the high time at
* 600 MHz.
XMDP clk_out gated_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ about 80 ps rise at tt into 100 fF and the buf_16 input
XMDN clk_out gated_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ p/n of 2.7 sets the duty cycle within 0.2% at every corner
.ends outbuf
