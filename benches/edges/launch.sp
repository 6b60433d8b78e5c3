edge noise bench, the detector's launch flip-flop from ref_clk to ck_ref

.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLY
vvdd vdd 0 {vdd}

* REFERENCE
* 0.1 ns edges through 1 kohm and the wire of the analog top
vref ref_src 0 pulse(0 {vdd} 1n 0.1n 0.1n 9.9n 20n)

* TWO COPIES
* Each copy is the launch path of pfd in the same kit cells: the flip-flop, cleared by its own
* output through an inverter and a delay cell, and the detector flip-flop's clock pin, an
* inverter of sg13g2_inv_1's size. The whole detector would cost five times the CPU. The kicks
* go into the same node of each copy with opposite signs.
rref_plus ref_src ref_clk_plus 1k
cw_ref_clk_plus ref_clk_plus 0 40f
xplus ck_ref_plus ck_ref_n_plus ref_clk_plus vdd clear_plus vdd 0 sg13g2_dfrbp_1
xclear_inverter_plus clear_n_plus ck_ref_plus vdd 0 sg13g2_inv_1
xclear_delay_plus clear_plus clear_n_plus vdd 0 sg13g2_dlygate4sd1_1
xdetector_plus detector_plus ck_ref_plus vdd 0 sg13g2_inv_1
rref_minus ref_src ref_clk_minus 1k
cw_ref_clk_minus ref_clk_minus 0 40f
xminus ck_ref_minus ck_ref_n_minus ref_clk_minus vdd clear_minus vdd 0 sg13g2_dfrbp_1
xclear_inverter_minus clear_n_minus ck_ref_minus vdd 0 sg13g2_inv_1
xclear_delay_minus clear_minus clear_n_minus vdd 0 sg13g2_dlygate4sd1_1
xdetector_minus detector_minus ck_ref_minus vdd 0 sg13g2_inv_1

* KICKS OR HOLDS
.include @PARTS@

.option method=trap reltol=1e-4
