edge noise bench, divider from tap_div to fb_clk

.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLY
vvdd vdd 0 {vdd}

* RING TAP
* Linear ramps of 0.4 ns, about the 0.3 ns from 10 to 90% of the ring's taps at 600 MHz. clk sits
* high until the clock starts, as tap_div does while the ring is stopped.
* Each copy takes the tap through 1 kohm, near a ring tap's own drive. A stiffer tap node, of
* about 1 ps, stops the kick run with a time step too small.
vtap tap_src 0 pulse({vdd} 0 3n 0.4n 0.4n @WIDTH@ @PERIOD@)

* CONTROLS
* div_sync is low at the first reference edge and high at the second. ndiv holds N = 6, since
* every N takes the same path to fb_clk and each kick costs N ring cycles.
vndiv0 ndiv0 0 0
vndiv1 ndiv1 0 {vdd}
vndiv2 ndiv2 0 {vdd}
vndiv3 ndiv3 0 0
vsync sync_src 0 pwl(0 0 0.8n 0 0.9n {vdd})
vref ref_src 0 pwl(0 0 0.2n 0 0.5n {vdd} 0.9n {vdd} 1.2n 0 1.4n 0 1.7n {vdd})

* TWO COPIES
* Each copy has inputs of its own, which the noise runs hold, and the kicks go into the same
* node of each copy with opposite signs.
rtap_plus tap_src tap_plus 1k
rsync_plus sync_src div_sync_plus 1k
rref_plus ref_src retime_clk_plus 1k
cw_tap_div_plus tap_plus 0 10f
cw_retime_clk_plus retime_clk_plus 0 20f
xplus tap_plus ndiv0 ndiv1 ndiv2 ndiv3 div_sync_plus retime_clk_plus fb_clk_plus vdd 0 divider
rtap_minus tap_src tap_minus 1k
rsync_minus sync_src div_sync_minus 1k
rref_minus ref_src retime_clk_minus 1k
cw_tap_div_minus tap_minus 0 10f
cw_retime_clk_minus retime_clk_minus 0 20f
xminus tap_minus ndiv0 ndiv1 ndiv2 ndiv3 div_sync_minus retime_clk_minus fb_clk_minus vdd 0 divider

* LOADS
* The detector's feedback launch flip-flop, the controller's counter clock and the wire. A clock
* pin of sg13g2_dfrbp_1 is an inverter of sg13g2_inv_1's size, which stands for each flip-flop.
xlaunch_plus q1_plus fb_clk_plus vdd 0 sg13g2_inv_1
xcounter_plus q2_plus fb_clk_plus vdd 0 sg13g2_inv_1
cw_fb_clk_plus fb_clk_plus 0 20f
xlaunch_minus q1_minus fb_clk_minus vdd 0 sg13g2_inv_1
xcounter_minus q2_minus fb_clk_minus vdd 0 sg13g2_inv_1
cw_fb_clk_minus fb_clk_minus 0 20f

* KICKS OR HOLDS
.include @PARTS@

.option method=trap reltol=1e-4
