# Design failures

Each failure met while building the first closed loop, with its cause and its fix. Figures are from schematic runs unless a note says otherwise.

## refbuf
- The bench lost its transient results once the DC sweep for the hysteresis ran, so every figure came out missing. Cause: a later analysis replaces the plot that the measures read. Fix: the transient figures are printed before the sweep.
- One output inverter gave a 100 ps rise at tt, because the Schmitt stage's output is slow. Fix: a three-stage taper, 76 ps at ss_hot.

## biasref
- A plain NMOS mirror output moved 6% over the 0.4 V range of the pump's diode, and 4.5% even at 12 µm length. Fix: a cascode gated by vmid.
- With the cascode gated from a 0.45·vdd tap the mirror device sat near triode at ss_hot (3.2%). Fix: a wider mirror device and the cascode gated by vmid, one resistor fewer.
- A beta multiplier on rppd alone gave good corners but 0.29 %/K and a 1/R² law, so the crossings reached −37% and +50%. Fix: a triode PMOS makes up about half of the source resistance, which brings the crossings to −26% and +17% at the cost of about 12 % per 100 mV of supply. The slow and cold crossing stays 1% outside the ±25% allowance (see the crossings table in the README).
- The bench's up and down supply sweeps were compared by voltage keys that did not match at −0.00 V. Fix: whole-number keys.

## divider
- With the clock PMOS at the supply end of the terminal-count stack, the inner nodes shared charge onto the match node while the clock was high, which pulled the precharged node halfway down and put a glitch on reload and fb_clk. Fix: the clock PMOS sits next to the match node.
- With small output stages the 11 to 12 ripple arrived late at ss_hot, so above about 1.4 GHz N = 12 counted 13 or left a runt fb_clk pulse. Fix: larger ripple output devices and weak match pull-downs.
- A div_sync release within about 100 ps of a clock edge gives a first count of N + 1 and one runt fb_clk pulse, which is inherent to an asynchronous release. In the IP the ring's first counted edge comes seven stage delays after its enable, so the release always leads the clock. The bench starts its clock after the release for the same reason.
- N = 8 is the slowest ratio, not 6 or 12, because its 7 to 8 step ripples through all four stages. The divider bench's f_max includes it.

## outbuf
- The second tap inverter took 1.1 to 1.9% off the high time at 600 MHz. Fix: the last inverter is skewed.

## ring stop bench
- The first band search only accepted bands with two whole cycles in 7 ns and picked band 8 for 300 MHz at ss_hot, and its reference pulses overlapped, which gave a PWL running backwards in time, so the ring did not start at ss_hot. Fix: 12 ns windows with one cycle accepted, reference edges 20 ns apart, and a band step when the fitted vctrl falls outside 0.36 to 0.84 V.

## ring and vcobias
- The first ring was far too fast (band 0 at 747 MHz), because its starving legs were too strong for the stage load. Fix: larger inverters and narrower unit legs.
- 1/I was compressed by 10% at the low end of vctrl, because the input followers ran at 0.3 V gate-source voltage with body effect and pushed the converter pair into triode. Fix: 100 µm followers at a quarter of I0.
- 1/I was compressed at the high end, because the output follower's sink went into triode at a gate voltage of 0.06 V. Fix: a 60 µm follower.
- Bands 0 and 1 overlapped by only 6% at ff_cold, because the converter's current swing ΔV/(R·I0) shrinks as the replica's I0 rises with mobility. Fix: a smaller rppd, which raises the current ratio at the cost of a higher Kvco at ss_hot.
- The ring drew only 0.58 mW at 600 MHz, well under the 1 to 2 mW that its noise budget assumes. Fix: the ring scaled by two.
- The clean stop had only 26 ps of margin at band 15, ff_cold, because an or2_1 driving the wide NAND enable devices took 260 ps. Fix: the OR folded into the NAND, en and held buffered, and the latch window closed on the fall of the divider tap, three stage delays before out5 rises.
- ngspice stopped with "timestep too small" at a ring_en breakpoint in the stop check at ff_cold. Fix: the enable breakpoints moved by 13.7 ps.
- The vco bench used `$0` where `BASH_SOURCE` was needed, and `1 * {vdd}` did not parse. Both fixed.

## cp
- A plain NMOS dn mirror rose 7% over vctrl 0.36 to 0.84 V, because the lv NMOS has poor output resistance even at 8 µm length (about 2% per 100 mV). Fix: a wide-swing cascode mirror with a matching cascode on the reference side.
- The first cascode bias put the cascode in triode at vctrl = 0.36 V at ss_hot, and the reference cascode had no room under a 0.33 V mirror gate. Fix: a lower cascode bias and a mirror unit at higher overdrive (2/4 µm) with a wider cascode.
- The PMOS feed to the NMOS side saw 0.8 V across it against about 0.47 V for the up source, which gave a ratio offset. Fix: a replica of the up switch in the feed's drain.
- A five-transistor hold buffer fell 80 mV off when it had to carry 25 µA, and even with both branches idle it sat −20 to +28 mV off vctrl, which moved the locked phase by −90 to +54 ps over vctrl. Fix: a two-stage Miller buffer whose second stage runs at the load's current density, now within 2 mV.
- PMOS drains on vctrl leak about 50 pA/µm at 125 °C, so a 4 µm preset PMOS alone gave 0.21 nA. Fix: a 1 µm preset PMOS and a 2 µm vctrl switch, 0.15 nA in total at ss_hot.
- With 1/2 µm NMOS mirror units one mismatch seed reached 5.4% between up and dn. Fix: 2/4 µm units, 3.8% worst of 8 seeds.

## pfd
- The locked phase sat 140 ps off, because up started its charge on a transmission gate and dn on an inverter. Fix: dn's phases come from Q_N, so both branches start on a transmission gate and end on an inverter, leaving 10 to 25 ps.
- The late threshold was asymmetric (1.16 ns leading, 0.93 ns lagging at tt), because up's Q carried the output-phase load and ck_fb was lighter than ck_ref. Fix: a dummy transmission gate and inverter on dn's Q and a dummy inverter on ck_fb, now 1.057 and 1.043 ns.
- The first lock-window chain set late at 0.3 ns, because the delay cells ran at 0.35 ns under their light load instead of the 0.42 ns assumed. Fix: buf_1, four dlygate4sd3 and one dlygate4sd2, about 1.6 ns at tt, which is the reset overlap plus 1 ns.
- Default tolerances moved the measured late threshold by 0.1 ns and the edge times by ±20 ps. Fix: trtol = 1 in the sweep, a separate short delay run at reltol = 1e-4, and each point's error taken as the source offset plus an error calibrated once at zero offset.
- The first late bench took 16.6 minutes because a 10 ps tstep capped the time step. Fix: a 200 ps maximum step in the sweep and the delays in a short run of their own, about 3.2 minutes.

## loop bench
- The sg13g2_buf_16 load was placed with its output on clk_out, so it fought outbuf and clk_out swung only 0.74 to 1.2 V. Fix: the cell's pin order (X A VDD VSS) in both loop templates.
- With the behavioural pfd, which has no retime flip-flop on ck_ref, the first compared edges were only 1.74 ns apart. Fix: the bench fails when the first error is under 2 ns; with the real blocks it is −2.7 to −2.8 ns.
- In the sign-off netlist the clock-root load's kit cell was missing, because only our blocks' kit cells are supplied. Fix: the loop decks include the kit's cell library.
