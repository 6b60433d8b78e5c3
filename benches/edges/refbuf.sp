edge noise bench, refbuf from ref_in to ref_clk

.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLY
vvdd vdd 0 {vdd}

* REFERENCE
* 0.5 ns edges through 1 kohm, as the refbuf bench drives it
vref ref_src 0 pulse(0 {vdd} 1n 0.5n 0.5n 9.5n 20n)
rref_plus ref_src ref_in_plus 1k
rref_minus ref_src ref_in_minus 1k

* TWO COPIES
* The kicks go into the same node of each copy with opposite signs.
xplus ref_in_plus ref_clk_plus retime_clk_plus vdd 0 refbuf
xminus ref_in_minus ref_clk_minus retime_clk_minus vdd 0 refbuf

* LOADS
* The detector's launch flip-flop and the controller's clock tree on ref_clk, the two restart
* retime flip-flops on retime_clk, and the wires of the analog top. A clock pin of
* sg13g2_dfrbp_1 is an inverter of sg13g2_inv_1's size, which stands for each flip-flop.
xlaunch_plus q1_plus ref_clk_plus vdd 0 sg13g2_inv_1
xring_en_plus q2_plus retime_clk_plus vdd 0 sg13g2_inv_1
xdiv_sync_plus q3_plus retime_clk_plus vdd 0 sg13g2_inv_1
xtree_plus tree_plus ref_clk_plus vdd 0 sg13g2_buf_4
ctree_plus tree_plus 0 20f
cw_ref_clk_plus ref_clk_plus 0 40f
cw_retime_clk_plus retime_clk_plus 0 20f
xlaunch_minus q1_minus ref_clk_minus vdd 0 sg13g2_inv_1
xring_en_minus q2_minus retime_clk_minus vdd 0 sg13g2_inv_1
xdiv_sync_minus q3_minus retime_clk_minus vdd 0 sg13g2_inv_1
xtree_minus tree_minus ref_clk_minus vdd 0 sg13g2_buf_4
ctree_minus tree_minus 0 20f
cw_ref_clk_minus ref_clk_minus 0 40f
cw_retime_clk_minus retime_clk_minus 0 20f

* KICKS OR HOLDS
.include @PARTS@

.option method=trap reltol=1e-4
