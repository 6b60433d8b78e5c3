.subckt outbuf tap clk_en clk_out vdd vss

* TAP INVERTERS
* The tap's slow edges meet the first inverter's threshold, so the duty cycle is set there
* and by the ring. The ring holds tap_out high for 52.5 to 53.6% of a period at vdd/2, so the
* first inverter is skewed towards its PMOS: a threshold above vdd/2 and a faster rise of
* tap_n take 2.4 to 4.3 points off the high time. The second one keeps clk_out in phase with
* the tap, so a stopped ring leaves clk_out low just as clk_en does.
XMAP tap_n tap vdd vdd sg13_lv_pmos w=3.1u l=0.13u ng=2 $ with XMAN, the gate width of sg13g2_inv_2, the load the ring tap expects
XMAN tap_n tap vss vss sg13_lv_nmos w=0.66u l=0.13u ng=1 $ p/n of 4.7 centres clk_out on 50% within 2.6 points over corners and crossings
XMBP tap_p tap_n vdd vdd sg13_lv_pmos w=1.75u l=0.13u $ about 10 fF of clock inputs; 1.5 um, enough for the gate alone, takes 0.3 points off the duty cycle at 600 MHz
XMBN tap_p tap_n vss vss sg13_lv_nmos w=1u l=0.13u

* ENABLE RETIMING
* clk_en comes from the reference domain and falls while the ring is off frequency, so its edge
* can meet the gate's latch as it shuts. Two flip-flops on the rising edge of tap_p retime it.
* Their outputs change only while tap_p is high and the latch is shut, and the first one has a
* whole ring cycle to settle. A stopped ring holds them. The controller drops clk_en three
* reference cycles before the ring stops, so they hold a low enable, but after power-up or a
* reset the ring's first two pulses can reach clk_out.
xsync_first en_first tap_p clk_en vdd vdd vss sg13g2_dfrbpq_1
xsync_second en_second tap_p en_first vdd vdd vss sg13g2_dfrbpq_1

* CLOCK GATE
* The latch is open while tap_p is low, so the retimed enable takes effect between pulses.
xgate gated tap_p en_second vdd vss sg13g2_lgcp_1

* DRIVER
XMCP gated_n gated vdd vdd sg13_lv_pmos w=3u l=0.13u $ fan-out of four from the gate's inv_1 output
XMCN gated_n gated vss vss sg13_lv_nmos w=2u l=0.13u
* The last stage is skewed towards its PMOS. With the kit's p/n ratio throughout, the gate
* and the inverters rise slower than they fall and take 1.1 to 1.9% off the high time at
* 600 MHz.
XMDP clk_out gated_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ about 80 ps rise at tt into 100 fF and the buf_16 input
XMDN clk_out gated_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ p/n of 2.7 makes up for the gate's slower rise
.ends outbuf
