pfdcp loop closed through a behavioural oscillator at 600 MHz

.include @HEADER@
.include @NETLIST@

* SUPPLY
vvdd vdd 0 {vdd}

* REFERENCE
* The reference drives ref_clk through 1 kohm with refbuf's output edge. refbuf's own delay
* would move both ports alike, since fb_clk follows ref_clk.
vreference reference_source 0 pulse(0 {vdd} @REF_START@ 0.1n 0.1n 9.9n 20n)
rreference reference_source ref_clk 1k

* CONTROL INPUTS
* cp_en rises before the first reference edge, so the detector starts from reset.
vcp_en cp_en_source 0 pwl(0 0 2n 0 2.1n {vdd})
rcp_en cp_en_source cp_en 1k
vpreset preset_source 0 0
rpreset preset_source preset 1k

* DETECTOR, PUMP, FILTER AND BIAS
xbiasref ibias vmid vdd 0 biasref
xpfd ref_clk fb_clk cp_en up up_b dn dn_b late vdd 0 pfd
xcp up up_b dn dn_b cp_en preset vmid ibias vctrl vdd 0 cp
xlpf vctrl 0 lpf

* VCTRL LOAD
* Copy of the vcobias input follower, with a resistor in place of its sink (about 28 uA at tt).
XMF vdd vctrl follower 0 sg13_lv_nmos w=400u l=1.5u ng=40 $ same as XMF1 in vcobias
XRF follower 0 0 rppd w=1u l=58u $ about 15 kohm

* ESTIMATED WIRE LOADS
cw_ref_clk ref_clk 0 40f
cw_fb_clk fb_clk 0 20f
cw_up up 0 10f
cw_up_b up_b 0 10f
cw_dn dn 0 10f
cw_dn_b dn_b 0 10f
cw_vctrl vctrl 0 20f
cw_vmid vmid 0 20f
cw_ibias ibias 0 20f

* OSCILLATOR AND DIVIDER
* excess phase of fb_clk in reference cycles on 1 pF, for f = 600 MHz + kvco (vctrl - v600) divided by 12
.param kvco=@KVCO@ v600=@V600@ fb_start=@FB_START@
bexcess 0 excess i = 1e-12*kvco*(v(vctrl) - v600)/12
cexcess excess 0 1p
* The tanh of a sine gives rising edges of about 0.15 ns, as the divider's output stage does.
bdivider fb_source 0 v = {vdd}/2*(1 + tanh(47*sin(2*pi*(50e6*(time - fb_start) + v(excess)))))
rdivider fb_source fb_clk 1k

* PRESET
* vctrl and the node between the zero resistor and C1 start at the 600 MHz control voltage.
.ic v(vctrl)=@V600@ v(xlpf.mid)=@V600@ v(excess)=0

* Default tolerances let the detector edges wander by 20 to 40 ps from cycle to cycle. At 2e-4
* the phase over cycles 9 to 16 of a tt run came within 3 ps of a run at 1e-4, for about two
* thirds of its CPU.
.option method=trap reltol=2e-4 noopiter
.tran 0.1n @STOP@ 0 @MAXSTEP@
.save v(ref_clk) v(fb_clk) v(up) v(dn) v(vctrl)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata @WAVE@ v(ref_clk) v(fb_clk) v(up) v(dn) v(vctrl)
.endc
.end
