.subckt refbuf ref_in ref_clk retime_clk vdd vss

* SCHMITT INPUT
* The feedback devices at half the stack width set thresholds near 0.73 V and 0.48 V at
* tt, about 250 mV of hysteresis.
XMP1 pmid ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ twice the NMOS for mobility
XMP2 sch ref_in pmid vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ same as XMP1
XMP3 pmid sch vss vdd sg13_lv_pmos w=1u l=0.13u $ half of XMP1, for about 250 mV of hysteresis
XMN1 nmid ref_in vss vss sg13_lv_nmos w=1u l=0.13u $ light load on the 1 kohm source
XMN2 sch ref_in nmid vss sg13_lv_nmos w=1u l=0.13u $ same as XMN1
XMN3 nmid sch vdd vss sg13_lv_nmos w=0.5u l=0.13u $ half of XMN1, for about 250 mV of hysteresis

* DRIVER CHAIN
XMP4 first sch vdd vdd sg13_lv_pmos w=1u l=0.13u $ fanout of about 3 per stage
XMN4 first sch vss vss sg13_lv_nmos w=0.5u l=0.13u
* The two inverters at 0.2 um set how far the retime clock leads ref_clk: 190, 266 and 137 ps
* at tt, ss_hot and ff_cold, which centres the restart skew over the levels and corners.
XMPA delay_a first vdd vdd sg13_lv_pmos w=1u l=0.2u
XMNA delay_a first vss vss sg13_lv_nmos w=0.5u l=0.2u
XMPB delay_b delay_a vdd vdd sg13_lv_pmos w=1u l=0.2u
XMNB delay_b delay_a vss vss sg13_lv_nmos w=0.5u l=0.2u
XMP5 second delay_b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2
XMN5 second delay_b vss vss sg13_lv_nmos w=1.6u l=0.13u
XMP6 ref_clk second vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 $ 55 fF load in under 80 ps at ss_hot
XMN6 ref_clk second vss vss sg13_lv_nmos w=6u l=0.13u ng=3

* RETIME CLOCK
* The restart retime flip-flops are clocked ahead of ref_clk, which takes back their own
* clock-to-Q and the ring's first cycles, so the first feedback edge after a restart lands near the
* reference edge at every corner. A branch from sch would slow ref_clk, so the branch has its own
* Schmitt at twice the size with the same ratios.
XMP7 retime_pmid ref_in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
XMP8 retime_sch ref_in retime_pmid vdd sg13_lv_pmos w=4u l=0.13u ng=4
XMP9 retime_pmid retime_sch vss vdd sg13_lv_pmos w=2u l=0.13u ng=2
XMN7 retime_nmid ref_in vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMN8 retime_sch ref_in retime_nmid vss sg13_lv_nmos w=2u l=0.13u ng=2
XMN9 retime_nmid retime_sch vdd vss sg13_lv_nmos w=1u l=0.13u ng=2
XMP10 retime_clk retime_sch vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ two flip-flop clocks and 20 fF of wire
XMN10 retime_clk retime_sch vss vss sg13_lv_nmos w=2u l=0.13u
.ends refbuf
