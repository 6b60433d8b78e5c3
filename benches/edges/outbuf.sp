edge noise bench, outbuf from tap_out to clk_out

.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLY
vvdd vdd 0 {vdd}
vclk_en clk_en 0 {vdd}

* RING TAP
* Linear ramps of 0.4 ns, about the 0.3 ns from 10 to 90% of the ring's taps at 600 MHz
* Each copy takes the tap through 1 kohm, near a ring tap's own drive. A stiffer tap node, of
* about 1 ps, stops the kick run with a time step too small.
vtap tap_src 0 pulse(0 {vdd} 1n 0.4n 0.4n @WIDTH@ @PERIOD@)

* TWO COPIES
* Each copy has a tap of its own, which the noise runs hold, and the kicks go into the same
* node of each copy with opposite signs.
rtap_plus tap_src tap_plus 1k
cw_tap_out_plus tap_plus 0 10f
xplus tap_plus clk_en clk_out_plus vdd 0 outbuf
rtap_minus tap_src tap_minus 1k
cw_tap_out_minus tap_minus 0 10f
xminus tap_minus clk_en clk_out_minus vdd 0 outbuf

* LOADS
* 100 fF of wire and the clock root's sg13g2_buf_16
xroot_plus root_plus clk_out_plus vdd 0 sg13g2_buf_16
cw_clk_out_plus clk_out_plus 0 100f
xroot_minus root_minus clk_out_minus vdd 0 sg13g2_buf_16
cw_clk_out_minus clk_out_minus 0 100f

* KICKS OR HOLDS
.include @PARTS@

.option method=trap reltol=1e-4
