.subckt biasref ibias vmid vdd vss

* BETA MULTIPLIER
* The resistor sits on the PMOS side, with XMP2's bulk on its own source, to keep body
* effect out of the current.
XMP1 pgate pgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2 $ long for matching, 0.22 V overdrive
XMP2 ngate pgate psource psource sg13_lv_pmos w=40u l=2u ng=8 $ four times XMP1
* A triode PMOS makes up about half of the source resistance. Its resistance rises with
* temperature as mobility falls, which cancels most of the current's rise when hot. The
* price is about 12%/100 mV of supply sensitivity, because its gate sits at vss. A share of
* rsil (+3100 ppm/K) takes out more of the rise, so the slow cold end stays inside 25%. A
* larger share would lift ff_cold towards +25%.
XMR vdd vss rtop vdd sg13_lv_pmos w=2u l=1u $ about 7 kohm at tt
XRS rtop rmid vss rsil w=0.5u l=146u $ about 2 kohm, -22.3 to +21.7% over corners and crossings
XR1 rmid psource vss rppd w=1u l=14.8u $ trimmed for 10 uA at tt
XMN1 pgate ngate vss vss sg13_lv_nmos w=8u l=4u ng=2 $ same as XMN2, so the 4:1 PMOS ratio sets the loop
XMN2 ngate ngate vss vss sg13_lv_nmos w=8u l=4u ng=2 $ long for matching, 0.17 V overdrive

* OUTPUT MIRROR
* vmid gates the cascode and leaves its source near 0.3 V. The output then holds within
* 1% from vdd - 0.7 V to vdd - 0.3 V. Note that ibias sags by up to 11% for about 0.5 us
* when the preset switch first loads vmid, while the pump is still open.
XMN3 cascode ngate vss vss sg13_lv_nmos w=8u l=4u ng=2 $ copy of XMN2, so ibias mirrors the core current 1:1
XMN4 ibias vmid cascode vss sg13_lv_nmos w=10u l=1u ng=2 $ wide for a low gate-source voltage

* START-UP
* With no current, kick rises and XMS3 pulls pgate down into ngate. At the operating
* point kick sits below 50 mV and XMS3 is held off by about -0.33 V.
XMS1 kick vss vdd vdd sg13_lv_pmos w=0.3u l=10u $ weak pull-up, 0.7 to 1.6 uA over corners
XMS2 kick ngate vss vss sg13_lv_nmos w=1u l=1u $ many times stronger than XMS1
XMS3 pgate kick ngate vss sg13_lv_nmos w=0.5u l=0.5u $ minimal, off in operation

* MIDPOINT
* Equal resistors give vdd/2, which holds 0.60 V within 5% over the supply range. A
* reference current through rppd would move with mobility and sheet resistance instead.
* The 6 kohm source brings 41 pF of preset load within 1% of vmid in under 5 us, and the
* bypass rolls the divider's noise off above about 4 MHz.
XR2 vdd vmid vss rppd w=1u l=46u $ 12 kohm, 50 uA through the divider
XR3 vmid vss vss rppd w=1u l=46u $ same as XR2, so vmid is vdd/2
XC1 vmid vss cap_cmim w=70u l=70u $ 7.4 pF
.ends biasref
