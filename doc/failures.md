# Design failures

Each failure met while building the blocks, the controller and the model, with its cause and its fix. Figures are from schematic runs unless a note says otherwise.

## refbuf
- The bench lost its transient results once the DC sweep for the hysteresis ran, so every figure came out missing. Cause: a later analysis replaces the plot that the measures read. Fix: the transient figures are printed before the sweep.
- One output inverter gave a 100 ps rise at tt, because the Schmitt stage's output is slow. Fix: a three-stage taper (its rise at each corner is in doc/runs.md, section 'Block benches at the corners, first loop').
- A retime clock taken from the driver chain's first node slowed ref_clk by about 130 ps, and a branch off the Schmitt output by 15 to 30 ps. Fix: the retime clock comes from a Schmitt copy of its own at twice the size with one inverter, which leads ref_clk and leaves ref_clk's delay almost as it was (doc/runs.md, section 'Matched detector, re-centred restart, clock-gate retime and settling run').

## biasref
- A plain NMOS mirror output moved 6% over the 0.4 V range of the pump's diode, and 4.5% even at 12 µm length. Fix: a cascode gated by vmid.
- With the cascode gated from a 0.45·vdd tap the mirror device sat near triode at ss_hot (3.2%). Fix: a wider mirror device and the cascode gated by vmid, one resistor fewer.
- A beta multiplier on rppd alone gave good corners but 0.29 %/K and a 1/R² law, so the crossings reached −37% and +50%. Fix: a triode PMOS makes up about half of the source resistance, which brings the crossings to −26% and +17% at the cost of about 12 % per 100 mV of supply. The slow and cold crossing then stayed 0.6% outside the ±25% allowance (see crossings below).
- The bench's up and down supply sweeps were compared by voltage keys that did not match at −0.00 V. Fix: whole-number keys.

## divider
- With the clock PMOS at the supply end of the terminal-count stack, the inner nodes shared charge onto the match node while the clock was high, which pulled the precharged node halfway down and put a glitch on reload and fb_clk. Fix: the clock PMOS sits next to the match node.
- With small output stages the 11 to 12 ripple arrived late at ss_hot, so above about 1.4 GHz N = 12 counted 13 or left a runt fb_clk pulse. Fix: larger ripple output devices and weak match pull-downs.
- A div_sync release within about 100 ps of a clock edge gives a first count of N + 1 and one runt fb_clk pulse, which is inherent to an asynchronous release. In the IP the ring's first counted edge comes eight stage delays after its enable, so the release always leads the clock. The bench starts its clock after the release for the same reason.
- N = 8 is the slowest ratio, not 6 or 12, because its 7 to 8 step ripples through all four stages. The divider bench's f_max includes it.

## outbuf
- The second tap inverter took 1.1 to 1.9% off the high time at 600 MHz. Fix: the last inverter is skewed.
- The output ran at 52.5 to 54.1% duty over the corners, from the ring tap's own skew. Fix: the first tap inverter at p/n 4.7 (see crossings).
- The two flip-flops that retime clk_en add about 5 fF of clock pins to the gate's clock node, which slowed its rise and took 0.27 points off the duty cycle at 600 MHz. Fix: the inverter that drives that node at 1.75 µm of PMOS; doubling both of its devices, or clocking the flip-flops from their own inverter, loaded the first tap inverter and moved the duty cycle further.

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
- The restart skew reached −454 ps at ff_cold and 300 MHz, because the divider counted stage 2, whose first counted edge came seven stage delays after the enable. Fix: the divider taps stage 3 through a second input inverter (eight stage delays). restart_skew in the README's Results gives the skew now.
- With 2.5 ns of settling a step, the vco staircase read 2.0% period error on a band whose settled error is 0.76%, and lagged 2.5% at 0.84 V, because vb1 in vcobias settles over several ns and the ring adds a tail of about 10 ns. With 8 ns, ss_hot read 3.17%. Fix: 12 ns of settling a step.
- Doubling the follower sinks (XMKO and XMKR) to speed up vcobias moved its operating point and worsened the settled linearity at ss_hot (2.78% against 2.56%), so it was not kept.
- The output branches carried 179 µA at ss_hot and 0.36 V, under the 250 µA that the noise budget needs. Fix: 18 output units in place of 12 with the reference diodes scaled alike, which brought the branches over 250 µA at ss_hot but took vcobias over its 1.2 mW budget (doc/runs.md, section 'Oscillator').
- The I0 diode and sources (XMBD, XMB1, XMB2) were single 40 µm fingers and XMRS, XMKD, XMKR and XMKO single 20 µm fingers. The kit's PSP card gives a 40 µm finger 3.5 µA where four 10 µm fingers give 41.8 µA, so every figure that passed through vcobias came from devices outside the model's fitted range. Fix: every device in fingers of at most 10 µm, ratioed devices in equal fingers, checked on every circuit and both extractions by tests/finger_width.py.
- In fingers, with the I0 sources at 1 µm and a follower between the square-law load and the output units, every device stayed 50 mV out of triode only from 0.41 to 0.555 V of vctrl over the three corners, and I0 fell 9 to 18% across 0.36 to 0.84 V at ss_hot. The input follower's gate-source voltage falls by about 0.1 V from −40 to 125 °C, which moves each corner's window, and XMB1, XMB2 and the output follower's sink ran out at the top at ss_hot. Fix: I0 sources at 3 µm, a wider pair at 1.5 µm, the output follower removed and the central 80% of the control range set to 0.44 to 0.74 V, over which the rows vcobias_i0_droop and vcobias_headroom are met at every corner (the README's Results).
- With the ring's bias diodes made of leg units, as a mirror needs, the output branch's spread over corners reached the legs whole: 2.8:1 in current from ss_hot to ff_cold with the output follower, so that 600 MHz at ss_hot needed band 31 while band 0 at ff_cold already ran at 298.8 MHz (schematic vcobias, extracted ring). The follower's gate-source voltage falls with temperature and the output overdrive V0 with it. Fix: the load drives the output units directly, so V0 = vdd − Vtn − |Vtp| rises at ss_hot against ff_cold. The spread fell to 2.4:1, band 0 at ff_cold to 260 MHz, and 600 MHz at ss_hot moved to band 27 at 0.63 V.
- Period linearity at ss_hot read 2.53% with x centred at V0/4 at tt, because the ring adds a convex bow of its own at ss_hot about as large as the bias's. Fix: fewer replica units put x a little under V0/4, which bends 1/I the other way at tt and ff_cold and straightens ss_hot: 2.04%, 1.01% and 1.43% at ss_hot, tt and ff_cold (schematic vcobias with 28 output units, extracted ring).
- With the bias diodes in 16 leg units at 0.26 µm, the model put vcobias at 8.06 ps of the 9.28 ps jitter estimate at tt and 10.05 of 11.23 ps at tt run at 125 °C, led by XMND (21 to 27% of the bias's variance) and the I0 reference chain (XMBD, XMRM, XMOR, XMAR, 32%). Fix: the converter, its replica and references at twice the current in twice the fingers, and the output stage at 1.5 times (45 units, 24 leg units per diode).
- XMBD, XMB1 and XMB2 were written and drawn as single 40 µm fingers of sg13_lv_pmos at l = 1 µm. The kit's model gives such a finger less current than one of 20 µm (3.5 against 16.3 µA at |vgs| 0.5 V and |vds| 0.8 V, tt), and four fingers of 10 µm 41.8 µA, so the simulated converter current and sink ratios are not those of the drawn sizes. A fingered copy draws 1.39 mW at tt against 1.74 mW and runs the ring 7 to 11% slower at tt. First listed as vcobias_fingers, then mended with the redesigned converter above, redrawn and extracted.
- With the redesigned converter drawn and extracted, 600 MHz at ss_hot needed band 30 at 0.588 V, which left band tracking a single band upwards, while band 0 at ff_cold already ran at 261.5 MHz, 3% under the 270 MHz that the range's margin allows. A faster unit leg alone would take ff_cold past 270 MHz. Fix: 7 fixed half-unit legs in place of 8, with an off dummy at each row's end, and the bias diodes in 21 leg units in place of 24, so every leg carries 14% more current and band 0 keeps its frequency while the upper bands run faster. The band and vctrl of 600 MHz at each corner, and band 0 at ff_cold, are in the README's Results (the Kvco row and range_low).
- In the fingered vcobias layout the I0 sources, four rows of 10 µm fingers, failed the kit's LU.a rule (every part of a P+ diffusion in an n-well within 20 µm of an n-well tie) in their middle rows, because their only ties lay under the block and in the vdd rail. Fix: a tie row between the second and third rows, 0.9 µm more height.
- The followers XMF1 and XMF2, side by side in four rows of 10 µm fingers, had parts of their two middle rows up to 21.45 µm from a substrate tie, beyond the kit's 20 µm (LU.b), because their ties lay only under and over the block. The kit's DRC deck passes a diffusion once any part of it lies within reach, so the sign-off's DRC passed. Fix: a substrate tie column in the 0.8 µm between the two followers, joining those tie rows, which brings every part within 19.32 µm; the tie reach check (tests/tie_reach.py, `make ties`) measures every part of both drawn blocks.
- Once the noise bench read settled sensitivities, the model put vcobias with the band switches at 12.24 of the 13.54 ps jitter estimate at ss_hot, over the jitter row's 12 ps. The p-group switches were PMOS alone, passing vbp (about 0.45 V at ss_hot) with their gate at vss, barely on, so their channel noise on the group gates gave 18% of the bias variance at ss_hot and 28% at tt. XMND and XMPD, mostly the flicker of 21 short leg units each, gave another 26% at ss_hot. Fix: an NMOS switch on band beside each PMOS one, and the output stage at 32 leg units' current in place of 21 (doc/attempts/jitter.md).
- Output diodes made as stacks of two leg units cut their flicker to about a quarter at the same current, but the lower unit of a stack runs in triode, and the vcobias bench read a least headroom of −239.5 mV at ss_hot against the row's 50 mV. They were drawn and left out. Diodes of single units twice as long stay saturated but track the legs' units to only 7 to 11% over the corners, so they were not drawn.
- With the transmission gates the restart skew at tt and ss_hot moved 105 to 200 ps late, and the model's first pulse after a restart at ss_hot lasted 1.041 ns against its 1 ns. The restart bench with each change alone put about 170 ps of it at ss_hot on the switches. Most likely the group nets, now held firmly, no longer move as the ring starts, so its first cycles no longer run fast; no run saved the nets to show it. Fix: two inverters at 0.2 µm in refbuf's ref_clk chain, which lead the retime clock by 137 to 266 ps over the corners.

## cp
- A plain NMOS dn mirror rose 7% over vctrl 0.36 to 0.84 V, because the lv NMOS has poor output resistance even at 8 µm length (about 2% per 100 mV). Fix: a wide-swing cascode mirror with a matching cascode on the reference side.
- The first cascode bias put the cascode in triode at vctrl = 0.36 V at ss_hot, and the reference cascode had no room under a 0.33 V mirror gate. Fix: a lower cascode bias and a mirror unit at higher overdrive (2/4 µm) with a wider cascode.
- The PMOS feed to the NMOS side saw 0.8 V across it against about 0.47 V for the up source, which gave a ratio offset. Fix: a replica of the up switch in the feed's drain.
- A five-transistor hold buffer fell 80 mV off when it had to carry 25 µA, and even with both branches idle it sat −20 to +28 mV off vctrl, which moved the locked phase by −90 to +54 ps over vctrl. Fix: a two-stage Miller buffer whose second stage runs at the load's current density, which tracks vctrl within 0.9 mV with both branches idle and 3.5 mV while one branch pulses at ss_hot over 0.44 to 0.74 V (doc/runs.md, section 'Hold buffer tracking').
- PMOS drains on vctrl leak about 50 pA/µm at 125 °C, so a 4 µm preset PMOS alone gave 0.21 nA. Fix: a 1 µm preset PMOS and a 2 µm vctrl switch (leak in doc/runs.md, section 'Block benches at the corners, first loop').
- With 1/2 µm NMOS mirror units one mismatch seed reached 5.4% between up and dn. Fix: 2/4 µm units (eight seeds in doc/runs.md, section 'Block benches at the corners, first loop').
- With cp_en switching the current sources off, the first pulse after a close delivered only 25 to 33% of its steady charge at every corner (cp_pulse bench), because the pump was still starting. In the ss_hot loop the first dn pulse drew about 7 µA. Fix: the sources always run and cp_en only steers both branches to the hold buffer (pump_first_pulse in the README's Results).
- With the enables behind the switches and nothing else, the node between them floated to 1.04 V while open at ss_hot and the leak rose from 0.15 to 0.18 nA. Fix: small keepers hold that node at the hold node.
- Enables placed on vctrl either added drain leakage (0.26 nA with a 4 µm PMOS) or injected −0.6 fC at each close (91% first pulse at ss_hot). Fix: the enables stay behind the switches.
- The series enable raised up_node by about 75 mV, so the replica in the NMOS feed no longer matched and the mismatch reached 2.59% at ss_hot. Fix: XMPFS narrowed to 0.25 µm (pump_match in the README's Results).
- The first cp_pulse bench read the currents 6% low, because vctrl had not settled within its 10 ns windows and the rest of the vctrl node took charge. Fix: isolated pulses 100 ns apart, windows that end 2 ns before the next edge, and the node's fitted capacitance added back.

## lpf
- With biasref's pump current and the wcs resistor, the 14 kΩ, 40 pF and 1.2 pF filter gave 56.6° of phase margin at ss_hot (calculated with the half-period sampling delay), and C2 = 0.8 pF alone gave 2.80 MHz of bandwidth, outside 1.3 to 2.6 MHz. Fix: 12.5 kΩ and 0.9 pF, inside the bandwidth window with at least 60° at every corner (doc/runs.md, section 'Filter and phase margin').
- With the extracted ring, Kvco at ss_hot rose to 609 MHz/V, and the model bench at ss_hot gave 59.9° at level 0 (2.49 MHz), with the blocks on vctrl adding 0.37 pF to the filter's 0.9 pF. Fix: C2 = 0.7 pF, which the model puts back over 60° there, from the same fitted plant with C2 changed (doc/runs.md, section 'Drawn ring and bias').
- With the central 80% of the control range at 0.44 to 0.74 V and the ring re-centred on the new bias, the 7.5 kΩ, 50 pF and 0.7 pF filter gave 59.8° at ff_cold, levels 4 to 6 (1.57 MHz), because its zero at 424 kHz gives too little lead at ff_cold's low bandwidth. Fix: C1 = 60 pF in eight plates, with the zero at 354 kHz. The model then holds the plan's bandwidth and phase margin at every level, corner and 125 °C run and at ff, 125 °C, 1.14 V, bcs (the README's Results; doc/runs.md, section 'Redesigned converter and re-centred ring').
- With vcobias's pole from vctrl to the ring in the loop gain (21.0 MHz at tt and 12.7 MHz at ss_hot, fitted by the noise bench), the model's phase margin fell to 57.5° at tt and 52.3° at ss_hot, level 0, under the plan's 60°, because the 0.7 pF ripple capacitor and the blocks on vctrl put the filter's high pole near 12 MHz as well. Removing the ripple capacitor gave 61.4° at tt and 57.5° at ss_hot in the model bench, but the cp_pulse bench then read the first pulse at 94.28% at tt against its row's 95%, so it was not kept. Listed (signoff/pending, phase_margin; doc/attempts/phase_margin.md).

## vmon
- A 10 mV/µs ramp added about 2.5 mV of comparator delay to each threshold, so the hysteresis read 24.5 mV. Fix: the bench ramps at 2.5 mV/µs.
- The first ladder taps (0.79 and 0.41 V) left the ff_cold high threshold within 3σ of offset of 0.84 V. Fix: taps at 0.785 and 0.415 V.

## pfd
- The locked phase sat 140 ps off, because up started its charge on a transmission gate and dn on an inverter. Fix: dn's phases come from Q_N, so both branches start on a transmission gate and end on an inverter, leaving 10 to 25 ps.
- The late threshold was asymmetric (1.16 ns leading, 0.93 ns lagging at tt), because up's Q carried the output-phase load and ck_fb was lighter than ck_ref. Fix: a dummy transmission gate and inverter on dn's Q and a dummy inverter on ck_fb (lock_window_lead and lock_window_lag in the README's Results).
- The first lock-window chain set late at 0.3 ns, because the delay cells ran at 0.35 ns under their light load instead of the 0.42 ns assumed. Fix: buf_1, four dlygate4sd3 and one dlygate4sd2, about 1.6 ns at tt, which is the reset overlap plus 1 ns.
- Default tolerances moved the measured late threshold by 0.1 ns and the edge times by ±20 ps. Fix: trtol = 1 in the sweep, a separate short delay run at reltol = 1e-4, and each point's error taken as the source offset plus an error calibrated once at zero offset.
- The first late bench took 16.6 minutes because a 10 ps tstep capped the time step. Fix: a 200 ps maximum step in the sweep and the delays in a short run of their own, about 3.2 minutes.
- Stretching the reset overlap to the plan's 0.4 ns at ff_cold with more gates took the first pulse after a restart at ss_hot to 1.075 ns, over its 1 ns, because gate delay spreads 1.9:1 between those corners. An RC onto the flip-flops' reset pins spread 1.6:1 or more, since its slow edge meets their own thresholds, and rhigh into the reset buffer, whose resistance falls with temperature, met both by 10 and 15 ps. Not kept; the overlap stays listed (doc/attempts/reset_overlap.md).
- With the feedback through a copy of the reference's launch flip-flop, up still came out 20 ps narrower than dn at tt (23.6 ps at ss_hot), with both pins driven by the same edge. Cause: the kit flip-flop's Q_N pulse is about 12 ps wider than its Q pulse, and up's gate pair passes a rise about 10 ps more slowly than a fall. Fix: the up gate pair's PMOS (and its dummy on dn's Q) at twice the width (pump_width_match in the README's Results).
- The first width run aligned the pins by shifting the feedback source and left 1.9 ps of misalignment, and the two pins' different edge rates moved the launch clock-to-Q by about 5 ps. Fix: both pins carry the same load and see the same source edge.
- A late-threshold sweep in 200 ps steps, refined by one cycle at each 50 ps step of its bracket, failed at ff_cold with no lag figure: the lag side's first point came straight after the lead side's last, and late stayed high 25 ps under the threshold. Fix: a point at zero phase error between the two sides of the refining run.

## loop bench
- The sg13g2_buf_16 load was placed with its output on clk_out, so it fought outbuf and clk_out swung only 0.74 to 1.2 V. Fix: the cell's pin order (X A VDD VSS) in both loop templates.
- With the behavioural pfd, which has no retime flip-flop on ck_ref, the first compared edges were only 1.74 ns apart. Fix: the bench fails when the first error is under 2 ns; with the real blocks it is −2.7 to −2.8 ns.
- In the sign-off netlist the clock-root load's kit cell was missing, because only our blocks' kit cells are supplied. Fix: the loop decks include the kit's cell library.
- Before the phase step the transistor loop sat 200 ps off while the model sat at zero, and the lock window missed 300 ps. Cause: the preset came from fixed-code runs measured from 10 ns, while a ring started from rest runs up to 3% fast for about 20 ns, so the preset vctrl was 2 mV low and the loop was still integrating it when the step came. Fix: the fixed-code runs are measured from 30 ns.
- The first settling run drove fb_clk from an ideal source, and the detector's launch flip-flop read that steep edge with a shorter clock-to-Q, so the settled error sat at 67 ps at tt. Fix: fb_clk is driven by a copy of the divider's output inverter (lock in the README's Results).
- At a 200 ps maximum step the settling run read edges up to 13 ps off. Fix: a 33 ps maximum step, as in the transistor runs, for about 1.1 times the CPU.
- A settling run in the phase domain, whose divider integrates the fitted frequency of vctrl and makes fb_clk's edge through its output inverter, never ran cheaply and safely. With trap integration long steps jumped over the computed feedback edge, gear at the default truncation tolerance stalled the settled error at 55 ps for about a microsecond (lock error 65.7 ps against 45.2 ps), and gear with trtol = 2 read 44.5 ps at tt for about 20% less CPU but stopped with "timestep too small" on ref_in at 1.39 µs at ff_cold. Not kept: the settling run keeps its behavioural ring at 600 MHz (doc/attempts/ci_time.md, section 'Sign-off cost cuts').
- With the frequency step moved from 0.2 to 0.1 µs, to shorten that run, model_frequency_step read 22.65% at tt against its 20%, because the loop had not settled from its presets by then. Fix: the step stays at 0.2 µs.

## controller
- Lock was first visible during the calibration lock trials and for two cycles while the sequencer handed over to the requested level, which breaks the rule that lock stays low through calibration (R5). Fix: lock is shown only while the sequencer runs the level in force.
- The refused-request status bit was masked while no level was in force. Fix: the mask was removed.
- After lock was hidden during the lock trials, ready still rose at the last trial, one cycle before the level in force showed lock. A request made on ready then met a fresh lock and three cycles of clk_en at the trial's level (level 6, about 600 MHz) against a requested level 0, and seven logic bench cases failed on the first plant fitted at tt. Fix: ready is set when the level in force is chosen, on the same edge as lock.
- Icarus 13 rejected an enum-valued `?:` without a cast and warned on constant bit-selects inside `always_comb`. Fix: if and else, and continuous assigns.

## loop model and logic bench
- A plain 1 ns limit on every first up or dn pulse failed correct RTL, because lock trials and level changes restart on a new band away from the level's frequency. Fix: every restart is checked for comparing its own first edges, and the 1 ns limit holds where the ring restarts within 0.5% of its level's frequency (standby exits).
- vctrl ran up to 2.03 V in the model when a level was out of reach, because the pump currents were straight lines with no rails. Fix: the model's pump sources stop at the supply and ground.
- The output-gating check took the old level's lock for the new level's after a request, because the bench kept a stale lock sample. Fix: the lock state is sampled again at each request.

## noise sources
- The band switches' thermal noise sits on the group gates and moves all five stages at once, so counting it with the held stage tripled the ring's a2 (210 against 73 at tt). Fix: the switches count with the bias, through frequency gains split over the fixed legs and each group by leg count.
- Kicks placed at a fixed 600 MHz pitch clustered in phase, because the ring runs about 1% off and drifts in its first 20 ns, which left half the cycle unsampled. Fix: a short settled run measures the period and waveform, and the kicks start at 30 ns.
- Holding only stage 4 sent every operating point at ss_hot into gmin stepping (57 s). Fix: all five stage outputs are held and the flip-flop and latch outputs get a .nodeset (8 s).
- Two kicks at the same phase were weighted as a whole cycle, and `rm -f point*.txt` deleted points.txt. Both fixed.
- The ring's sensitivities to vbn and vbp were read 1.5 to 6.3 ns after 2 mV steps made during one run. vbp and the group nets behind the band switches had not settled by then, so the vbp gain read 41% of its settled figure at ss_hot and 52% at tt. The bias term counted less than half of vbp's noise, the gain summed from vctrl came 23% under Kvco at tt and 30% under at ss_hot, and vcobias's pole was fitted on the same weights. Fix: each sensitivity comes from its own run, started from its operating point with the 2 mV in place and read over the base run's window, and the row noise_gain_match holds the summed gain within 5% of Kvco. The model's jitter estimate at ss_hot rose from 9.37 to 13.54 ps, over the 12 ps of the jitter row.
- fit.awk skipped its first line as a header, but the per-device noise table had none, so every device's fit lost its 1 kHz point and the five largest bias devices' a3 terms read up to 22% off (up to 37% on the smallest). The total bias fit had a header and was right, so no jitter figure moved. Fix: the fits moved into the measurement library, which reads the table's header.

## model bench
- The first band runs ramped each band bit over a whole hold, because each PWL point repeated the new level at both ends of the edge. Fix: the old level at the edge's start and the new one 0.1 ns later.
- The cp_pulse bench summed the currents of six named C1 plates, so with C1 in eight plates it read the pump at 18.1 µA instead of 24.1 µA at tt, and the model put the bandwidth 25% low and the jitter estimate at 8.92 ps instead of 7.63 ps. Fix: the bench sums every cap_cmim plate that it finds in lpf.
- Codes held in counting order read up to 2.5% off after a carry, because vbp and vbn recover from a leg-group switch with a time constant of about 5 ns. Fix: Gray order, and a settling time that grows with the group switched.
- The edge run's divider kick deck stopped at ff_cold with "timestep too small" on the ring tap's node, which 100 Ω and 10 fF made a node of about 1 ps. Fix: the divider and outbuf edge decks take the tap through 1 kΩ.
- The edge run's check that each kicked node is in the plus copy failed at random under load, because grep -q stopped reading at its first match and pipefail then took the killed printf for a miss. Fix: a lookup table.
- The CI run of revision 8f20b34 did not finish within CI's 120 minutes, and our own `.ci/run` of revision d49bb20 had taken 7169 s. Cause: the edge runs, new in that revision, added about 5300 s of ngspice CPU in the spec runs and more in the filter fault's three model runs, and the settling run was the longest single ngspice run of the sign-off. Its copy of the top kept the 10 fF wire loads on the ring's taps, which the behavioural ring drives from ideal sources, and their truncation error held the time step to a few ps at every ring edge. Fix: the settling run drops the tap loads and loads the behavioural divider's gated edge alone, which cut its time points by about a third, the edge runs take six kicks a node in place of twelve, the divider's edge runs go beside the other blocks', and the loop runs three at once from its start (doc/runs.md, section 'CI run of revision fa2a3cf').

- Cheaper sizings of the model bench's block runs moved the plant past its rounding, so none was kept. A code held first in a band-law deck is read 25 ns after the ring starts and is still fast at 0.72 V (band 8 read 2.0% short of its figure held after three other codes), fixed-code runs at 55 time steps a cycle in place of about 74 moved the 600 MHz preset by 0.7 mV and the jitter estimate at tt from 8.011 to 8.421 ps through the noise bench's vbp sensitivity, and restart runs without their idle reference cycle moved level 0's skew at tt and 125 °C from −68.0 to −14.9 ps, since that skew depends on how long the deck has run before the launch. These readings are listed (signoff/pending, model_settled_reads).

## duty and pfdcp benches
- A phase integrator on 1 F carried currents up to 1e5 A and its node stayed at zero. Fix: 1 pF with a current 1e-12 times smaller.
- With a fixed reference, ck_ref moved 20 to 40 ps from cycle to cycle at default tolerances, and the settled offset read about 17 ps low. Fix: reltol = 1e-4 in the pfdcp deck.
- In the sign-off run, 8 of 60 pfdcp mismatch samples stopped with "timestep too small" on ref_in at a reference edge, and one sample's operating point failed. A 20 fF input wire, reltol = 1e-4 in place of chgtol and gear integration each still left one to three samples stopped there. Driving ref_clk directly through 1 kohm with refbuf's output edge (refbuf's delay only moves ck_ref, which the loop follows) still left 4 of 60 stopped at a reference edge, now on cp_en or ref_clk. Fix: direct drive, noopiter for the operating point, and a run stopped by "timestep too small" repeated with a smaller maximum step (2, then 1.7 and 1.3 ns), which all 60 samples then passed, 4 of them on the second step.
- The XSPICE integrator and a d_osc with a dac_bridge needed about three times the time points of the B source, and trap with xmu = 0.4 stopped with "timestep too small" on ref_in, so the B source and plain trap were kept.
- The duty cycle at clk_out sat near 53%, because the ring's own tap_out runs at 53.2% at vdd/2 and outbuf passed it on. The outbuf_duty bench's 49.9 to 50.4% came from an inverter-driven tap. Fix: the first tap inverter skewed (see outbuf above).
- pfdcp's oscillator line stepped vctrl within one run and read Kvco about 5% low, because 20 ns after a 100 mV step the period still moved 0.3% a cycle. Fix: each control voltage in a run of its own, started from rest.
- With the detector before its matched launch, pfdcp's loop started about 200 ps from its settled phase and closed a fifth of the gap a cycle, so the window's drift read 17.4 ps against its 20 ps check. Fix: 10 settling cycles before the window.
- From its old start, fb_clk 15 ps ahead at the ports, pfdcp's loop overshot to 53.9 ps at cycle 16 and settled at 49.1 ps only by cycle 35, so the window of cycles 11 to 20 read the overshoot and a 50 MHz ripple growing from 26 to 41 µV. Fix: fb_clk starts about 55 ps late, near the settled phase, and the window of 6 cycles follows 6 settling cycles (45.8 ps from cycle 9 at tt, plain run).
- The duty bench, with each sample's band named from a short first run at vdd/2, failed 2 of 20 samples at ff_cold, whose band 0 ran at 317.6 MHz, more than 5% over 300 MHz. Fix: an end band that lands more than 5% off also runs 0.1 V toward its target, and the duty is read at the vctrl interpolated between the two.
- The gate bench's period law read code 28 at 0.45 V 12 ns after a step of vctrl, 1.4% short at tt. Fix: each code of the law runs from the ring's own start.

## crossings
- biasref gave 7.44 µA at ss, −40 °C, 1.14 V and res_wcs, 25.6% low, because the supply (through XMR's gate at vss), the cold, ss and res_wcs each take 6 to 7%. Lengthening XR1 raised every corner alike and moved tt by 1.9%. Fix: about 2 kΩ of rsil in series with a shorter XR1, which cuts the current's rise with temperature about tt and leaves tt in place (doc/runs.md, section 'Crossings', and doc/attempts/crossing_biasref.md, section 'Outcome').
- The loop bandwidth reached 2.70 MHz at ff, 125 °C, 1.14 V and bcs (calculated), because Icp·Kvco·R moves 2.07:1 over the crossings. Listed then, with a pump current that tracks 1/R of the filter's rppd as the mend. With the redesigned ring and vcobias and the present filter the model meets it there (doc/runs.md, section 'Redesigned converter and re-centred ring').
- Period linearity reached 3.45% at ss_hot with bcs passives, because the lower rppd of XRD raises the converter's curvature. Listed then, with XRD at 10 µm as the mend found on vcobias alone. The redesigned ring and vcobias meet it there (doc/runs.md, section 'Redesigned converter and re-centred ring').
- The duty cycle reached 55.2% at ss, −40 °C, 1.14 V without mismatch, because the ring's tap is high for 52.5 to 53.6% of a period at vdd/2 and the first tap inverter added 1.5 points there. Fix: that inverter at p/n 4.7 with inv_2's gate width, whose higher threshold takes the same share of the period at 300 and 600 MHz (duty_cycle in the README's Results, and doc/runs.md, section 'Crossings').
- pfd_late found no operating point at ss, −40 °C, 1.14 V, because the first direct iteration took biasref to NaN. Fix: noopiter in the bench.
- The restart bench stopped at the same crossing in four of its seven level runs at the operating point, with "timestep too small" on ref_in. Fix: noopiter in the restart deck too (restart bench, below), after which it runs at every crossing.
- On the redesigned ring and vcobias, pfdcp, duty and gate failed at ss, −40 °C, 1.14 V and wcs while setting up their oscillator, at every sample, and the vco bench stopped there on band 0, whose 0.44 V step gave fewer than 5 cycles in its window. Cause: pfdcp's first hold and the vco bench's windows were sized by corner_speed, which takes −40 °C as faster, so the hold held fewer than 3 cycles, and the period law of duty and gate set 300 MHz 7 to 15% fast. Fix: pfdcp, duty and gate size their ring runs from a first run at the corner; the vco bench still sizes its windows by corner_speed (signoff/pending, bench_first_measurement). None of the four has run at that crossing since, and the crossing's range has not yet been measured on the present ring (signoff/pending, crossings).

## power by block bench
- benches/power_blocks.sh wrote its metered top into a work folder given as a relative path and then ran ngspice from inside it, so the deck's include of that path failed. Fix: the work folder is made absolute before the bench starts.

## ring and vcobias layout
- The vco bench stopped at once on the first extraction with "unknown subckt" for its own load inverters. Cause: the flat extracted ring no longer carries the kit cells' subcircuits, which the schematic netlist had brought in. Fix: the vco, restart and ring_stop decks include the kit's cell library themselves, as the other benches do.
- Magic writes every finger and every leg as its own transistor, so the extracted ring held 812 instances against 197 drawn devices, and a vco band run took about 90 s of CPU against 37 s on the schematic. Fix: `make extracted` merges parallel transistors of one model, gate, bulk, size and drain-source pair into one instance with m (scripts/merge_parallel.py), which keeps every coupling capacitance and the junction totals. A band run then took 26 to 37 s.
- Painting n-well across the row of kit cells covered N+ active inside sg13g2_dfrbp_1, which gave well errors in DRC and put its NMOS on vdd in LVS. Fix: the kit cells keep their own wells.
- The first sign-off of the drawn block failed its period_linearity row although the figure was met, because the vco bench held biasref, which has no layout, so the row was not judged on the drawn block alone. Fix: in that configuration the bench holds the ring and vcobias alone and takes vmid from a copy of biasref's divider and capacitor. Period linearity at ss_hot moved from 2.955% to 2.953%.

## restart bench
- At ss, −40 °C, 1.14 V with wcs passives five of the seven level runs stopped at the operating point with ref_in at NaN, and gmin stepping, source stepping and the transient operating point all failed after it. Fix: noopiter, so ngspice goes straight to dynamic gmin stepping, which completes at every level.
- In CI at tt and 125 °C the level 6 run failed with a feedback edge at 2.08 ns, before the detector's release. Cause: the operating point left the slave latch of the detector's feedback launch flip-flop balanced, with ck_fb at 10 mV, and it resolved into one self-clearing pulse 1 ns later. fb_clk stayed low throughout. Fix: the deck starts both launch flip-flops cleared (.ic on their slave latch), as they are after any pulse. The skews at the other corners and crossings moved by at most 1.4 ps.

## oscillator and bias settings
- The vco bench's staircase first settled each vctrl step for 2.5 ns, which left large period errors. At ss_hot for band 16, 8 ns of settling read 3.04% period error, 12 ns 2.79% and 40 ns 2.56%, because the frequency lags a vctrl step by several ns through vcobias's least-current node and the ring's own tail. Fix: 12 ns of settling a step.
- biasref's current fell 25.6% low at ss, −40 °C, 1.14 V with wcs passives, with the triode PMOS alone in its source resistance. Fix: about 2 kohm of rsil (+3100 ppm/K) in series, which holds the corners and crossings inside ±25% (doc/attempts/crossing_biasref.md, section 'Outcome'). 2.5 kohm lifted ff_cold to +24.0%.

## controller band tracking and gating
- The rescale of the other levels worked from their already rounded codes, so a level whose 7 + c was under half of the active level's 7 + b never moved and others overshot; at 0.2%/K of drift level 0 had no lock within 10 µs at 125 °C. Fix: each level keeps the logarithm of its leg count, to which each move adds the log of its exact ratio (design review R19).
- A standby exit with a band move pending moved the band and relocked in 2.06 µs (model, tt, vhi up), and a lost lock with a flag up moved the band at once with the clock stopped. Fix: the exit keeps the band, and a lost lock waits for the count to leave its window or 64 cycles before the move (R20, R24).
- clk_en followed lock, so any phase excursion, such as a supply step of a few mV, stopped clk_out; a late limit of 0 dropped lock on every cycle and chopped clk_out. Fix: clk_en follows the 16-cycle count window once lock is asserted, and a late limit of 0 is stored as 1 (R22, R25).
- The first fixed-point rescale multiplied each leg count by 1 ± 1/(7 + b) from a table of reciprocals. Its 22 by 18 bit multiplier grew the controller from 2813 to 6899 generic cells, and the routed flow's detailed routing ran past 25 minutes. Fix: the leg counts are held as logarithms, so a move is one addition and the code comes from constant thresholds.
- The model build failed at the link once a constant table was in the RTL, because Verilator's CMake file list left out the constant pool that its table optimisation writes. Fix: the model's Verilator run turns that optimisation off (-fno-table).
- The logic bench's new check that clk_en rises only with lock first fired in every case at the end of calibration. Cause: the bench's record of the last lock state was reset by a request between two edges, so a lock that rose just before the request was not seen as rising. Fix: the check keeps its own record of lock at each edge.
- The first steering of the pump after a band move down took its cycles from the active level's move alone, 90/(7 + b). At ff_cold the change from level 1 to level 0 then took 2.08 µs (model) against 2 µs: level 0 sat at band 0, its rescaled code stayed there, and the pump raised vctrl by about 120 mV for a band step that was never made. Fix: the cycles come from the started level's own codes before and after the rescale, none when its code stays (doc/runs.md, section 'Pump steering after a band move down').

## sign-off time-outs

- In the CI run of revision 36b48bb, on a host where the same decks cost up to twice their CPU of an earlier run, the drawn block's range bench was stopped at its 30-minute time-out at tt and ff_cold, and rintile_vco ended SIGNOFF FAIL. Cause: the bench ran niced by 10 beside rintile's loop, model and flow commands, which hold the 8 cores for their first 70 minutes, and got about 70 s of CPU a band in 21 to 23 minutes. Fix: the bench runs unniced; rintile's vco and logic benches, which ended at 29.1 and 28.3 of their 30 minutes, have 60, the model and loop 100 and the flow 90 (signoff/pending, ci_time).
- CI's machine stopped the `.ci/run` of revision 44eea62 at its 120 minutes, inside the sign-off, where the same run here took 116.8 minutes. Cause: about 47 300 s of ngspice CPU, with the flow's, the model's and the logic's own CPU beside it, on 8 cores; the loop, model, vco, pfdcp and duty benches were over their budgets. Fix: the settling run takes 100 reference cycles, the loop fits its band law on four codes, the model's 125 °C runs serve relock_125 alone, and the restart and pump_first_pulse rows read the model bench's own runs of those scripts (doc/attempts/ci_time.md, section 'Cuts after the CI run of revision 44eea62'; signoff/pending, ci_time). The CI run of revision 9858230 then took 103.8 minutes here, with 42 217 s of ngspice CPU.
