noise bench, ring stage held at points of its cycle

.include @HEADER@
.include @NETLIST@
.include @CELLS@

* SUPPLY AND BIAS
* vbp and vbn are held noiseless at their mean over a cycle, because the bias noise is taken
* on its own.
vvdd vdd 0 {vdd}
vvbp vbp 0 @VBP@
vvbn vbn 0 @VBN@

* BAND CODE THROUGH 1 KOHM
vband0 band0_in 0 @BAND0@
vband1 band1_in 0 @BAND1@
vband2 band2_in 0 @BAND2@
vband3 band3_in 0 @BAND3@
vband4 band4_in 0 @BAND4@
rband0 band0_in band0 1k
rband1 band1_in band1 1k
rband2 band2_in band2 1k
rband3 band3_in band3 1k
rband4 band4_in band4 1k
venable ring_en_in 0 {vdd}
renable ring_en_in ring_en 1k
vref ref_in 0 0
rref ref_in ref_clk 1k

* RING AND TAP LOADS
xring vbp vbn band0 band1 band2 band3 band4 ring_en ref_clk tap_div tap_out vdd 0 ring
xload_div load_div tap_div vdd 0 sg13g2_inv_2
cload_div tap_div 0 10f
xload_out load_out tap_out vdd 0 sg13g2_inv_2
cload_out tap_out 0 10f

* HOLDS
* tap_div and tap_out are the input and output of the fourth stage. The current-controlled
* source turns the noise current into the output hold into a voltage at sense (1 V per A).
* The other stage outputs are held too, because a chain of free stages biased mid-rail sends
* every operating point into gmin stepping.
vhold_in tap_div 0 0.6
vhold_out tap_out 0 0.6 ac 1
hsense sense 0 vhold_out 1
vhold_1 xring.out1 0 0.6
vhold_2 xring.out2 0 0.6
vhold_5 xring.out5 0 0.6

* START STATE
* The retiming flip-flop and the hold latch start from the running state, which spares most
* operating points a gmin stepping.
.nodeset v(xring.en)=@VDD@ v(xring.held)=@VDD@

.options sparse
