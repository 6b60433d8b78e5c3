.subckt pfd ref_clk fb_clk cp_en up up_b dn dn_b late vdd vss

* LAUNCH FLIP-FLOPS
* Each clock reaches its detector flip-flop as a pulse from a kit flip-flop cleared by its own
* delayed output. The two paths are copies with equal loads, so ck_ref and ck_fb follow their
* clocks by the same clock-to-Q at every corner and up and dn start with equal delays.
XFR ck_ref ck_ref_n ref_clk vdd ref_clear vdd vss sg13g2_dfrbp_1
Xrci ref_clear_n ck_ref vdd vss sg13g2_inv_1
Xrcd ref_clear ref_clear_n vdd vss sg13g2_dlygate4sd1_1 $ 0.3 to 0.6 ns pulse over corners, wide enough to clock XFU
XFF ck_fb ck_fb_n fb_clk vdd fb_clear vdd vss sg13g2_dfrbp_1
Xfci fb_clear_n ck_fb vdd vss sg13g2_inv_1
Xfcd fb_clear fb_clear_n vdd vss sg13g2_dlygate4sd1_1

* DETECTOR FLIP-FLOPS
XFU up_q up_qn ck_ref vdd rst_b vdd vss sg13g2_dfrbp_1
XFD dn_q dn_qn ck_fb vdd rst_b vdd vss sg13g2_dfrbp_1

* OUTPUT PHASES
* Each branch of the pump starts its charge on the gate that feeds its hold switch and ends it on
* the gate that feeds its vctrl switch. Both starts pass an always-on transmission gate and both ends
* pass an inverter, so up and dn see the same delays, taken from Q for up and from Q_N for dn.
* The Q_N pulse of the kit flip-flop is about 12 ps wider than its Q pulse, and a gate pair passes
* a rise more slowly than a fall, so the up pair has twice the PMOS width to make up as wide as dn.
XMUN up vdd up_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ phases cross within 40 ps at tt
XMUP up vss up_q vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 m=1
Xupi up_b up_q vdd vss sg13g2_inv_1
XMDN dn_b vdd dn_qn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ gate pair about as strong as inv_1
XMDP dn_b vss dn_qn vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 $ same
Xdni dn dn_qn vdd vss sg13g2_inv_1
* Dummy load on dn Q, so the reset and lock-window logic see up and dn rise with the same delay.
XMXN dn_q_load vdd dn_q vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ copy of the up gate pair, so dn_q carries the load of up_q
XMXP dn_q_load vss dn_q vdd sg13_lv_pmos w=1.68u l=0.13u ng=1 m=1 $ same
Xdqi dn_q_inv dn_q vdd vss sg13g2_inv_1

* DELAYED RESET
* The a21oi clears both flip-flops once up and dn overlap, or holds them while cp_en is low.
* The buffer stretches the overlap to about 0.45 ns so the pump switches fully.
Xeni en_b cp_en vdd vss sg13g2_inv_1
Xrst rst_n up_q dn_q en_b vdd vss sg13g2_a21oi_1
Xrsd rst_b rst_n vdd vss sg13g2_buf_1
cw_rst_b rst_b vss 5f $ estimated wire, rst_b runs to both detector flip-flops

* LOCK WINDOW
* The sampling clock is (up or dn) delayed by about 1.6 ns at tt, which is 1 ns plus the reset
* overlap and the sampling offset of the flip-flop, so late rises when the phase error alone
* exceeds 1 ns at tt. The threshold follows the gate delay over corners.
Xany any up_q dn_q vdd vss sg13g2_or2_1
Xlw1 any_d1 any vdd vss sg13g2_buf_1 $ copy of the reset buffer, so the clock follows the reset overlap
Xlw2 any_d2 any_d1 vdd vss sg13g2_dlygate4sd3_1
Xlw3 any_d3 any_d2 vdd vss sg13g2_dlygate4sd3_1
Xlw4 any_d4 any_d3 vdd vss sg13g2_dlygate4sd3_1
Xlw5 any_d5 any_d4 vdd vss sg13g2_dlygate4sd3_1
Xlw6 late_ck any_d5 vdd vss sg13g2_dlygate4sd2_1 $ trims the threshold to 1 ns at tt
XFL late late_n late_ck any cp_en vdd vss sg13g2_dfrbp_1
.ends pfd
