.subckt refbuf ref_in ref_clk vdd vss

* SCHMITT INPUT
* The feedback devices at half the stack width set thresholds near 0.73 V and 0.48 V at
* tt, about 250 mV of hysteresis.
XMP1 pmid ref_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ twice the NMOS for mobility
XMP2 sch ref_in pmid vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ same as XMP1
XMP3 pmid sch vss vdd sg13_lv_pmos w=1u l=0.13u $ half of XMP1
XMN1 nmid ref_in vss vss sg13_lv_nmos w=1u l=0.13u $ light load on the 1 kohm source
XMN2 sch ref_in nmid vss sg13_lv_nmos w=1u l=0.13u $ same as XMN1
XMN3 nmid sch vdd vss sg13_lv_nmos w=0.5u l=0.13u $ half of XMN1

* DRIVER CHAIN
XMP4 first sch vdd vdd sg13_lv_pmos w=1u l=0.13u $ fanout of about 3 per stage
XMN4 first sch vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP5 second first vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2
XMN5 second first vss vss sg13_lv_nmos w=1.6u l=0.13u
XMP6 ref_clk second vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 $ 55 fF load in under 80 ps at ss_hot
XMN6 ref_clk second vss vss sg13_lv_nmos w=6u l=0.13u ng=3
.ends refbuf
