# Runs outside CI

These runs were made with the benches in benches/ outside CI's sign-off run, and are recorded here with their results, misses included. Each section says what it simulated: the schematics with estimated wire loads, or the ring and vcobias from their extraction.

## Release runs

`signoff run signoff/rintile_vco.toml --release` at revision e0e9a97, with vcobias redesigned and the ring re-centred, ended SIGNOFF PASS: lock, pex, lvs, drc, spec and faults passed, and lef, rebuilt and goals had nothing to judge. Period linearity on the extracted ring and vcobias alone was 1.010%, 1.870% and 1.282% at tt, ss_hot and ff_cold, and the layout fault was caught by lvs. It took 8 min 49 s of wall time on a clean clone with nothing else running. The runs below are of the design before the redesign.

`signoff run signoff/rintile_vco.toml --release` at revision 42f8f92 (the files that configuration reads are the same at 0eef26b) ended SIGNOFF PASS: lock, pex, lvs, drc, spec and faults passed, and lef, rebuilt and goals had nothing to judge. Period linearity on the extracted ring and vcobias alone was 1.002%, 2.953% and 1.159% at tt, ss_hot and ff_cold, and the layout fault was caught by lvs. It took 8 min 36 s of wall time.

`signoff run signoff/rintile.toml --release` at revision 0eef26b ended SIGNOFF FAIL, since a release run admits no open row. lock passed, faults caught 3 of 3, and spec passed 32 of 33 items: the one failed is the project row vcobias_linearity (1.446, 2.033 and 2.252% at tt, ss_hot and ff_cold against 1%), listed in signoff/pending with three attempts. The stretch row jitter_stretch was printed missed at tt (9.205 ps) and ss_hot (10.661 ps), an estimate from sensitivities and device noise. The other rows of signoff/pending have no item in the run and stay open. It took 50 min 34 s of wall time and 330 minutes of CPU on 8 cores, with nothing else running. Its figures are in the README's Results and in the datasheet, whose tables scripts/datasheet.py writes from this run's reports.

## Settled noise gains, transmission-gate switches and a larger output stage

These runs were made with `signoff sim` on the working tree, one bench at a time, the ring and vcobias from their merged extraction and the other blocks on their schematics, unless a line says otherwise. Every jitter figure is the model's estimate from sensitivities and device noise.

The noise bench now reads the ring's frequency gains to vbn and vbp from runs that start from their own operating point with the 2 mV held, over 30 to 50 ns beside the base run. The plant bench, whose pole run uses the same gains, before and after that change (revision 1471337 without and with the settled read):

| figure | tt, step read | tt, settled | ss_hot, step read | ss_hot, settled |
|---|---|---|---|---|
| vbn and vbp gains | 2.270 and −0.659 GHz/V | 2.154 and −1.411 GHz/V | 1.915 and −0.451 GHz/V | 1.935 and −1.272 GHz/V |
| summed gain from vctrl against Kvco (noise_gain_error_pct) | −23.27% | +0.41% | −29.89% | +1.16% |
| vcobias's pole | 21.0 MHz | 19.0 MHz | 12.7 MHz | 11.3 MHz |
| least phase margin over the levels | 57.41° | 56.84° | 52.2° | 51.07° |

The step read took the vbp gain at 47% (tt) and 35% (ss_hot) of its settled figure at the plant's preset point. With the settled read the base run drifts by −0.013% (tt) and −0.026% (ss_hot) over its window, and the same three runs read 30 to 80 ns, by hand, gave gains within 0.4% of these. The model bench at each corner on revision 1471337 then gave:

| figure | tt | ss_hot | ff_cold | tt, 125 °C | ff_cold, 125 °C |
|---|---|---|---|---|---|
| noise_gain_error_pct | 0.41% | 1.16% | 0.80% | 0.75% | 1.04% |
| vcobias's pole | 19.0 MHz | 11.3 MHz | 38.1 MHz | | |
| jitter | 10.957 ps | 13.535 ps | 8.593 ps | 10.527 ps | 9.316 ps |
| bias source | 9.896 ps | 12.239 ps | 7.655 ps | | |

The jitter row then missed 12 ps at ss_hot. doc/attempts/jitter.md gives the split of the bias noise, the attempts and their screening runs. On revision fa9c418, with the transmission-gate band switches, the output stage at 32 leg units and refbuf's two added inverters:

| figure | tt | ss_hot | ff_cold | tt, 125 °C | ff_cold, 125 °C |
|---|---|---|---|---|---|
| jitter | 8.792 ps | 11.386 ps | 7.177 ps | 9.498 ps | 8.467 ps |
| bias source | 7.451 ps | 9.822 ps | 6.035 ps | | |
| largest bias devices | XMND 23.9%, XMBD 12.5%, XMPD 11.1% | XMND 17.1%, XMBD 16.3%, XMPD 7.6% | XMND 31.0%, XMPD 16.6%, XMNM 9.0% | | |
| vcobias's pole | 23.1 MHz | 13.4 MHz | 42.0 MHz | 19.0 MHz | 25.8 MHz |
| least phase margin over the levels | 58.6° | 53.1° | 60.5° | 55.9° | 57.3° |
| noise_gain_error_pct | 0.57% | 1.15% | 0.29% | 0.68% | 0.94% |

The ff_cold and 125 °C columns come from the same design before refbuf's two inverters were added, which move only the restart keys and the edge terms. The vcobias bench on the new extraction read 1/I errors of 2.036, 2.129 and 2.200% at tt, ss_hot and ff_cold (2.033, 2.131 and 2.197% before), a least headroom of 122.8, 57.2 and 96.5 mV and an I0 droop of 1.061, 0.907 and 1.152%, all as before, output branches of 877 to 1480, 587 to 1125 and 1482 to 2129 µA over 0.44 to 0.74 V, and 3.249, 2.172 and 5.454 mW (2.368, 1.578 and 3.982 mW before). The vco bench at tt and ss_hot:

| figure | tt | ss_hot |
|---|---|---|
| range_low, range_high | 163.50, 1089.40 MHz | 116.38, 814.15 MHz |
| band_overlap | 79.75% | 87.49% |
| period_linearity, worst band | 1.378% | 1.713% |
| Kvco at 600 MHz (band, vctrl) | 802.2 MHz/V (16, 0.602 V) | 902.9 MHz/V (27, 0.591 V) |
| supply pushing | 272.9 %/V | 279.4 %/V |

refbuf's retime clock leads ref_clk by 189.7, 266.5 and 136.5 ps at tt, ss_hot and ff_cold (86.8, 123.3 and 60.9 ps before), in the refbuf bench's deck run by hand, with ref_clk's rise at 54.2, 74.3 and 40.5 ps. The restart bench then gave:

| corner | skew, levels 0 to 6 | widest first pulse |
|---|---|---|
| tt | −124.2, −72.9, −18.1, 37.3, 53.7, 72.0, 88.6 ps | 0.609 ns |
| ss_hot | 3.5, 54.3, 106.1, 145.2, 162.9, 187.0, 220.1 ps | 0.834 ns |
| ff_cold | −220.0, −134.7, −102.0, −59.3, −38.2, −15.9, 8.4 ps | 0.572 ns |

The logic bench on model/plant_tt.txt, written again by `make plant` on this design, passed 21 of 21 cases.

## Model jitter terms and vcobias's pole

The model's jitter adds the edge paths, the pump's flicker by the square of its duty, the hold leakage of every block on vctrl and vcobias's pole (Loop model and logic bench notes, section Jitter). The model bench's figures in the CI run of revision d49bb20 (the ring and vcobias from their merged extraction, the other blocks on their schematics; every jitter figure an estimate from sensitivities and device noise):

| figure | tt | ss_hot | ff_cold | tt, 125 °C | ff_cold, 125 °C |
|---|---|---|---|---|---|
| vcobias pole | 21.0 MHz | 12.7 MHz | 38.8 MHz | 19.1 MHz | 26.4 MHz |
| hold leakage: pump, vcobias, vmon, filter | −2.37, 15.43, −0.36, 0.01 pA | 156.68, 6.49, −0.26, 0.01 pA | −5.04, 38.85, −0.46, 0.01 pA | 184.77, 43.62, −0.83, 0.01 pA | 214.15, 269.59, −2.21, 0.01 pA |
| static phase error at level 6 | −3.43 ps | 0.76 ps | −2.96 ps | −0.09 ps | 0.44 ps |
| edge sources: refbuf, launch (both), divider, outbuf | 0.21, 0.27, 0.18, 0.12 ps | 0.28, 0.43, 0.28, 0.20 ps | 0.15, 0.14, 0.11, 0.08 ps | 0.23, 0.29, 0.21, 0.14 ps | 0.20, 0.20, 0.14, 0.11 ps |
| pump source | 1.68 ps | 2.28 ps | 1.13 ps | 1.76 ps | 1.41 ps |
| least phase margin over the levels | 57.5° | 52.3° | 60.3° | 55.4° | 57.5° |

The jitter rows, bandwidth and margin are in the README's Results. The edge paths add under 0.6 ps in power at every run, so the jitter estimate moved mostly through the pole: the loop now peaks near its crossover and passes more ring and bias noise there. Before these terms the model gave 7.65, 8.71 and 7.60 ps in the CI run of revision f89a341, and a least margin of 62.0° in that of revision e0e9a97. The pole lies far under the design review's estimate of 80 MHz, and with it the plan's 60° is missed at tt, ss_hot and in the 125 °C runs (signoff/pending, phase_margin; doc/attempts/phase_margin.md). The hold leakage stays under the plan's 1 nA at 125 °C.

## Settling run target

`make loop-behavioural` on the working tree before the CI run of the jitter terms (the loop bench's settling run at tt, ring, vcobias and divider behavioural, fitted by the bench's own block runs, and the other blocks on their schematics) exited 0 and printed lock_error 44.7 ps and 65 cycles under 50 ps at the run's end, the rows lock and lock_settling met. An earlier run of the same target, before the rows were checked in the Makefile, printed 44.6 ps and 63 cycles and ended with the error of signoff sim for the step runs' rows, which this run alone does not measure.

## Hold buffer tracking

`signoff sim signoff/rintile.toml cp_current --corner ss_hot` at revision 32abff3 (cp, lpf and biasref on their schematics) gave up and dn currents of 21.207 and 21.202 µA at 0.59 V, pump_match 0.567% and 0.157 nA of leakage with the pump open. A copy of its deck with the hold node saved swept vctrl from 0.30 to 0.90 V with up on, with dn on, with both branches idle and with the pump open. Over the central 80% of the control range, 0.44 to 0.74 V, hold sat 2.62 to 3.48 mV below vctrl with up on, where the idle dn branch draws its current from hold, 2.94 to 3.05 mV above it with dn on, and 0.56 to 0.88 mV below it with both branches idle or the pump open. From 0.30 to 0.90 V the largest offsets were −7.3, +3.4 and −1.8 mV. The hold buffer's comment in circuits/cp.sp gives the figures over the control range, where it gave 2 mV from 0.30 to 0.90 V. No bench prints this figure.

## Pump steering after a band move down

These runs are of revision e0995ed, whose controller steers the pump up during the stop after a band move down (the Controller notes, Band tracking). `rtmodel level` was run on the plant files that the model bench wrote in the CI run of revision 3b191da (the ring and vcobias extracted, the other blocks schematic, fitted at each corner), so the figures are the model's. The worst adjacent step of each set:

| plant | no flag | vhi up | vlo up, steered | vlo up, revision 3b191da |
|---|---|---|---|---|
| tt | 1.42 µs | 1.80 µs | 1.66 µs | 1.86 µs |
| tt, 125 °C | 0.92 µs | 1.48 µs | 1.28 µs | 1.74 µs |
| ss_hot | 0.92 µs | 1.24 µs | 1.36 µs | 1.64 µs |
| ff_cold | 1.36 µs | 1.68 µs | 1.64 µs | 1.76 µs |
| ff_cold, 125 °C | 1.22 µs | 1.60 µs | 1.50 µs | 1.72 µs |

A first version took the steering from the active level's move alone, 90/(7 + b) cycles. It gave 1.62 µs at tt but 2.08 µs at ff_cold, on the change from level 1 to level 0: level 0 sat at band 0, its rescaled code stayed at 0, and the pump was steered up by about 120 mV for a band step that was never made. The steering is now taken from the started level's own codes before and after the rescale. On the tt plant the logic bench (`build/bin/rtlogic model/plant_tt.txt`, 21 cases) passed every case, level_change_pending steered all 12 steps with vlo up, at most 9 cycles, each the count that the rule gives, and warm_up's longest clk_out interruption fell from 1.78 to 1.64 µs. With the count in the check raised from 62 to 70 cycles an octave, level_change_pending failed on the change from level 0 to 1 (8 cycles against 9).

## Controller band tracking, output gating and moves pending

These runs are of the working tree after revision edc0adb, with the repaired controller (doc/controller.md) and the model's new cases, committed as revision 3b191da. They were made outside CI, and the CI run of 3b191da above repeated the model and logic figures.

model/plant_tt.txt was written again by `make plant` (the model bench at tt through `signoff sim`, 8.3 minutes, with the ring and vcobias extracted), and its third line now names the view of each block. The logic bench on it (`build/bin/rtlogic model/plant_tt.txt`, 48 s of CPU) passed all 21 cases. warm_up, at 0.2%/K with the plant's sign (+2.4e-4/K measured at tt), raised the flags and moved level 6 four times, from band 20 to 16, with every other level at its calibrated code times the cumulative ratio after each move, four interruptions of clk_out of at most 1.78 µs, and no search. standby_pending relocked within 0.259 µs and level_change_pending within 1.86 µs. request_timing made 39 changes, and the edge nearest each change sampled a mixed code every time. With the same model, the earlier plant file and the controller of revision edc0adb, 8 of the cases failed: request_timing and count_alternating and reset_mid_run because lock rose one cycle before clk_en at the end of calibration, end_band_held with a clk_out interruption in the reference hit, phase_excursion because clk_en fell, late_limit_zero because LOCKCFG read 0x16 after a write of 0x10 (a late limit of 0 held), standby_pending because level 0 left standby on band 5, not its kept band 4 (relock 2.06 µs with vhi up), and warm_up because level 0 held band 5 where the cumulative ratio gives 4.

tests/faults/request_single_sample.patch, a copy of the controller that takes a level request from a single synchronised sample, was applied to a copy of the tree and its request_timing case run once: it failed with "level 2 in force at 88.930 us (and 19 more)", a mixed code of 3 to 4 taken as a request. The patch is not in CI.

`rtmodel relock`, `level` and `supply` were run on the plant files that the model bench wrote in the CI run of revision f89a341 (the ring and vcobias extracted, the other blocks schematic, fitted at each corner), so the figures are the model's. The worst of each set:

| plant | relock: no flag, vhi, vlo | level change: no flag, vhi, vlo | supply steps: largest with no interruption, no flag and vhi up | supply: peak phase error, single-period overspeed |
|---|---|---|---|---|
| tt | 0.259, 0.259, 0.259 µs | 1.42, 1.80, 1.86 µs | 60 mV, 30 mV | 7319 ps, 10.53% |
| tt, 125 °C | 0.279, 0.279, 0.279 µs | 0.92, 1.48, 1.74 µs | 60 mV, 30 mV | 4712 ps, 6.85% |
| ss_hot | 0.299, 0.299, 0.319 µs | 0.92, 1.24, 1.64 µs | 60 mV, 30 mV | 6915 ps, 9.56% |
| ff_cold | 0.279, 0.279, 0.279 µs | 1.36, 1.68, 1.76 µs | 60 mV, 10 mV | 7716 ps, 9.74% |
| ff_cold, 125 °C | 0.299, 0.299, 0.299 µs | 1.22, 1.60, 1.72 µs | 60 mV, 30 mV | 3241 ps, 4.82% |

The relock row (1 µs) and the level-change row (2 µs) hold with a band move pending both ways at every corner, without steering the pump during the stop. The level change with vlo up is the slowest, 1.86 µs at tt. With no flag, no supply step of up to 60 mV stops clk_out at any level or corner, though lock drops from 10 mV on and single periods run up to 10.5% fast on a +60 mV step, the ring's supply pushing times the step. With vhi up a step that holds the count outside 15 to 17, −60 mV at every corner and −30 mV at ff_cold, moves the band and stops clk_out for the restart. The supply runs took about 60 s of CPU a plant.

## Matched detector, re-centred restart, clock-gate retime and settling run

These runs were made with `signoff sim` at one corner each, on the design of revision cee4e7c or its working copy just before it, with the ring and vcobias extracted and the other blocks schematic, on 8 cores shared with other runs.

The feedback now reaches its detector flip-flop through a copy of the reference's launch flip-flop, and the up gate pair's PMOS is doubled. With ref_clk and fb_clk driven by the same edge, the pfd_late bench gives:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| up / dn width | 0.478 / 0.492 ns | 0.683 / 0.698 ns | 0.350 / 0.359 ns |
| width_difference_ps (pump_width_match, at most 20) | 14.45 | 14.84 | 8.68 |
| reset pulse | 0.472 ns | 0.676 ns | 0.346 ns |
| late threshold, lead / lag | 1.097 / 1.003 ns | 1.544 / 1.456 ns | 0.799 / 0.751 ns |
| CPU | 231 s | 210 s | 234 s |

The lead threshold at ss_hot sits 56 ps under its 1.6 ns limit, within the sweep's 50 ps steps.

ring_en and div_sync are retimed on retime_clk, from a Schmitt copy in refbuf at twice the size with one inverter. Run by hand with the refbuf bench's deck (not a sign-off bench), it leads ref_clk by 86.8, 123.3 and 60.9 ps at tt, ss_hot and ff_cold, ref_clk's own delay moves by under 2 ps, hysteresis stays at 254, 232 and 260 mV, and refbuf's power rises from 10.1 to 15.7 µW at tt. The restart bench, levels 0 to 6, with noopiter for the operating point:

| corner | worst skew | widest first pulse | CPU |
|---|---|---|---|
| tt | −112.9 ps (level 0) | 0.580 ns | 189 s |
| ss_hot | 195.0 ps (level 6) | 0.805 ns | 177 s |
| ff_cold | −142.6 ps (level 0) | 0.509 ns | 203 s |
| ss, 125 °C, 1.14 V, bcs | 198.1 ps | 0.835 ns | 179 s |
| ff, 125 °C, 1.14 V, bcs | −126.6 ps | 0.663 ns | 187 s |
| ss, −40 °C, 1.14 V, wcs | 207.1 ps | 0.851 ns | 194 s |
| ff, −40 °C, 1.26 V, wcs | −140.4 ps | 0.500 ns | 193 s |

The crossings ran from a scratch configuration that includes signoff/rintile.toml. With the matched launch alone, before retime_clk, the worst skews were +100.2 ps at tt and +308 ps at ss_hot, as R27 reckoned.

clk_en passes two sg13g2_dfrbpq_1 flip-flops clocked by the rising edge of the clock gate's clock, and the inverter that drives that node was widened to 1.75 µm of PMOS. At 600 MHz the gate's enable changes 233 to 244 ps after that edge at ss_hot and 123 to 126 ps at ff_cold, inside the 800 ps high phase while the latch is shut. The duty bench (20 samples) gave 48.31 to 50.69% at tt, 48.00 to 50.49% at ss_hot and 48.49 to 51.01% at ff_cold (676, 611 and 806 s of CPU). The gate bench ran 20 clk_en points a ring period, each 4 cycles low and 4 high, in one transient a frequency:

| corner | 300 MHz shortest high / low | 600 MHz shortest high / low | gate.shortest_pulse_pct | CPU |
|---|---|---|---|---|
| tt | 49.92 / 49.81% | 49.15 / 50.52% | 49.15 | 244 s |
| ss_hot | 49.52 / 50.09% | 48.85 / 50.87% | 48.85 | 215 s |
| ff_cold | 49.90 / 49.91% | 49.38 / 50.42% | 49.38 | 288 s |

The same bench on the outbuf before the change (clk_en straight to the gate) gave 48.37% at tt, also a pass. Its points lie 83 ps apart at 600 MHz, far wider than the latch's closing window, so the row shows full pulses at every swept phase but cannot show the hazard gone (signoff/pending, gate_sweep). In every stop that rtl/rintile_seq.sv makes, clk_en falls three reference cycles before the ring's enable; after reset or power-up the two flip-flops can hold a stale 1 while the ring is stopped (signoff/pending, outbuf_enable_reset). The outbuf_duty bench, which drove outbuf from an inverter set for 50%, was removed, and the duty bench with the ring covers the output's duty cycle.

pfdcp now takes Kvco and the control voltage of 600 MHz from its own runs of the extracted ring and vcobias at its corner: codes 8, 18 and 28 at vctrl_mid fix the band law and the band nearest 600 MHz, and that band at 0.54 and 0.64 V, each from rest, gives the period's line. The phase is read at ref_clk and fb_clk, and the loop settles for 10 cycles before its 10-cycle window. With 20 samples:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, v600, Kvco (nominal) | 16, 0.596 V, 779 MHz/V | 27, 0.579 V, 873 MHz/V | 8, 0.578 V, 557 MHz/V |
| static_phase_error, nominal and 20 samples | 50.6 ps, 10.1 to 98.5 ps | 54.3 ps, 2.1 to 117.3 ps | 30.4 ps, 2.5 to 61.3 ps |
| reference_spur, nominal | −70.0 dBc | −74.5 dBc | −77.0 dBc |
| up − dn width in lock, nominal | 46.3 ps | 50.7 ps | 29.8 ps |
| CPU of the corner | 1173 s | 997 s | 1170 s |

The ss_hot and ff_cold runs settled for 6 cycles, not 10. The signoff command runs the command once for each sample, so the oscillator runs (about 27 s) repeat with every sample and the bench's CPU rose from about 22 s a run to about 55 s. The same deck with the detector before its matched launch read 204.6 ps at the ports at tt, nominal.

The loop bench's settling run holds ring, vcobias and divider behavioural: the preset band's period line p0 + p1·vctrl from the bench's own fixed runs, ring_en retimed with the measured clock-to-Q, the divider's N with the level-6 restart skew as its delay and a copy of its output inverter on fb_clk, and vcobias's input as 0.996 pF from a 10 MHz AC run of vcobias alone. refbuf, pfd, cp, lpf, biasref and vmon are on transistors. It starts from the presets with the reference 2.5 ns late and runs 150 reference cycles at a 33 ps maximum step:

| corner | band, vctrl | lock_error_ps, last 20 cycles | last error over 50 ps | cycles under 50 ps at the end | CPU |
|---|---|---|---|---|---|
| tt | 16, 0.5948 V | 44.7 | 1.693 µs | 66 | 841 s |
| ss_hot | 26, 0.5946 V | 50.6 | 2.793 µs | 11 | 819 s |
| ff_cold | 8, 0.5756 V | 30.2 | 1.173 µs | 92 | 849 s |

These three were the settling run alone, with the band and line from the restart bench's choice. At ss_hot the loop settles to a static error of 49.5 ps, just under the 50 ps of the settling criterion. The whole loop bench at tt on revision cee4e7c (folder build/signoff/lead_loop_tt) chose band 16 at 0.5939 V and gave lock_error 44.6 ps with 63 cycles under 50 ps (last over at 1.753 µs), and from the phase-step run before its step, started in lock, a frequency error of 0.0092%, 4.042 mW, a count error of 0, and a correction of the right sign (vctrl −7.51 mV over five cycles after the 2.5 ns step); model agreement 6.45% (phase) and 14.76% (frequency).

The benches' measurements in awk moved into the measurement library (meas/README.md). The model bench at tt from one tree before and after the move gave the same jitter (7.628 ps, 9.418 ps at 125 °C), the same breakdown and five largest bias devices, the same preset (band 16 at 0.5938 V), and the same bandwidth, phase margin, relock (0.279 µs) and level change (1.4 µs). Band lines agree within 1e-6, the filter fit and drift and pushing figures to their printed digits, and the ring's a2 and a3 within 6e-5. The per-device bias fits moved by up to 22% (37% on the smallest devices), because the old fit dropped every device's 1 kHz point (doc/failures.md); no printed figure moved. The runs took 1272 and 1294 s of CPU.

scripts/merge_parallel.py now keys each device by its subcircuit, model, gate, bulk, unordered drain-source pair and other parameters, compared as numbers, and sums junction areas and perimeters over the merged instances. On the present extraction every instance carries all four junction values and each file holds one subcircuit, so its output is byte for byte the old one (809 to 204 instances in the ring, 542 to 20 in vcobias, junction totals kept on every node), and the drawn block's vco bench at tt gave the same figures (period error 1.010%, 164.69 to 1081.02 MHz, Kvco 772.4 MHz/V at 0.5993 V; 726 s of CPU). The drawn block's configuration runs `benches/vco.sh linearity`, which skips the pushing run, about 8 s of CPU a corner.

The fault that moves a model row, filter_resistor_decade, is caught by the jitter row, whose model bench runs at three corners (668, 628 and 687 s of CPU on this machine). With the filter resistance cut tenfold in the tt plant, the model gives 25.5 ps of jitter, 0.83 to 0.86 MHz at about 10.5 degrees, and a level change of 4.70 µs, so one corner would show it. No row of the specification holds a model figure at fewer corners, and a row added only for the fault was not made, so the fault still runs three model benches.

## CI run of revision 554228f

Revision 554228f adds a substrate tie column between vcobias's followers XMF1 and XMF2 (doc/failures.md), the tie reach check `make ties` in `make check`, with its unit tests, and a planted fault in the drawn block's configuration that drops the column. The column moves the merged vcobias netlist's capacitances by at most 0.12 fF (vctrl and vmid to vss each gain about 0.11 fF).

`.ci/run` on a clean clone of revision 554228f, beside the project's shared folder, with an empty HOME, on 8 cores with nothing else running, took 3386 s (56.4 min) and exited 0. 173 and 42 unit tests passed. rintile ended SIGNOFF OPEN: spec passed 41 of 42 items in 3053 s, vcobias_linearity open and listed, and the faults check caught 3 of 3 in 228 s. rintile_vco ended SIGNOFF PASS: DRC, LVS and extraction passed, range_low and range_high gave the figures of the run of 9858230 (163.50 and 1089.37 MHz at tt, 116.38 and 814.15 MHz at ss_hot, 255.78 and 1536.46 MHz at ff_cold), and the faults check caught 2 of 2, the copied ring track by LVS and the dropped tie column by the tie reach check. Every figure of the README's Results table is that of the run of 9858230 except lock (52.9, 62.0 and 32.0 ps at tt, ss_hot and ff_cold, against 53.0, 62.1 and 32.1), lock_frequency (0.0166, 0.0153 and 0.0084%, against 0.0171, 0.0153 and 0.0079), model_phase_step (5.79, 7.97 and 4.85%, against 5.86, 7.98 and 5.28) and model_frequency_step (12.92, 9.59 and 15.84%, against 13.56, 12.99 and 14.65). The loop bench of the earlier revision 3c4cb17, run alone at tt on the same host after this run (`signoff sim signoff/rintile.toml loop --corner tt`), gave 53 ps, 0.0171%, 5.86% and 13.56%, the figures of the run of 9858230, so these moves come from the changed extraction and not from the host; the two transistor step rows move by up to 3.4 points on it.

ngspice CPU was 22 809 s, 22 614 s for rintile and 195 s for rintile_vco, against 42 217 s for the same decks and commands in the run of 9858230: the host ran them at about half their earlier CPU.

| bench | commands | ngspice CPU (s) | by corner or fault (s) | longest command (min) | time-out (min) | budget (s) |
|---|---|---|---|---|---|---|
| loop | 3 | 7439 | tt 2540, ss_hot 2230, ff_cold 2669 | 32.5 | 100 | 7000 |
| model | 5 | 5402 | tt 1209, ss_hot 1095, ff_cold 1303, tt at 125 °C 864, ff_cold at 125 °C 931 | 30.2 | 100 | 5500 |
| vco | 3 | 3339 | tt 1082, ss_hot 957, ff_cold 1300 | 13.6 | 60 | 3500 |
| pfdcp | 63 | 2023 | tt 33 and samples 662, ss_hot 31 and 617, ff_cold 34 and 647 | 0.8 | 30 | 2700 |
| duty | 60 | 1548 | samples at tt 512, ss_hot 494, ff_cold 543 | 1.4 | 30 | 1800 |
| plant | 3 | 810 | tt 267, ss_hot 235, ff_cold 308 | 2.8 | 30 | |
| gate | 3 | 564 | tt 185, ss_hot 160, ff_cold 218 | 4.9 | 30 | 900 |
| pfd_late, logic, vmon, vcobias, cp_current, reset | 13 | 380 | pfd_late 322, logic 43, the rest 15 | 11.4 (logic) | 30 (logic 60) | |
| faults | 7 | 1110 | filter_resistor_decade 801, short_lock_window 272, pump_release_early 36 | 1.9 | 30 | 1500 |
| flow | 1 | | | 27.9 | 90 | |
| rintile_vco's vco | 3 | 195 | tt 62, ss_hot 56, ff_cold 76 | 2.2 | 30 | 250 |

The loop, model, flow and logic commands started together; the logic ended at 11.4 minutes, the flow at 27.9, the model's plain runs at 28.7 to 30.2 and the loop at 28.7 to 32.6, and the model's 125 °C runs, started at 11.4 and 27.9 minutes, at 28.8 and 33.6. vco ran from 28.7 to 42.4 minutes, duty from 30.1 to 41.9, pfdcp from 41.4 to 46.7, the project's rows from 45.9 to 50.9, and the faults from 50.9 to 54.7 minutes. Every command ended under half its time-out, and the loop bench was the one bench over its CPU budget, by 439 s.

## CI run of revision 9858230

CI's machine stopped the `.ci/run` of revision 44eea62 at its 120 minutes, inside the sign-off. Revision 9858230 keeps the circuits and cuts the sign-off's CPU (doc/attempts/ci_time.md, section 'Cuts after the CI run of revision 44eea62'): the settling run ends after 100 reference cycles, the loop fits its band law on four codes, the model's 125 °C runs serve relock_125 alone, and the restart and pump_first_pulse rows read the model bench's own runs of benches/restart.sh and benches/cp_pulse.sh, whose benches go.

`.ci/run` on a clean clone of revision 9858230, beside the project's shared folder, with an empty HOME, on 8 cores with nothing else running, took 6227 s (103.8 min) and exited 0. 162 and 42 unit tests passed. rintile ended SIGNOFF OPEN: spec passed 41 of 42 items in 5606 s, vcobias_linearity open and listed, and the faults check caught 3 of 3 in 451 s. rintile_vco ended SIGNOFF PASS, with range_low and range_high of 163.50 and 1089.37 MHz at tt, 116.38 and 814.15 MHz at ss_hot and 255.78 and 1536.46 MHz at ff_cold. Against the run of 44eea62, values.csv differs only in lock (53.0, 62.1 and 32.1 ps at tt, ss_hot and ff_cold, against 44.2, 48.7 and 31.3) and lock_settling (51 cycles at each corner, against 99, 97 and 101); the restart and pump_first_pulse rows, now read from the model bench, and the loop's rows, now fitted on four codes, gave the same figures. ngspice CPU was 42 217 s, against 47 741 s:

| bench | commands | ngspice CPU (s) | by corner or fault (s) | longest command (min) | time-out (min) |
|---|---|---|---|---|---|
| loop | 3 | 12 527 | tt 4249, ss_hot 3791, ff_cold 4487 | 53.6 | 100 |
| model | 5 | 9525 | tt 2180, ss_hot 1953, ff_cold 2353, tt at 125 °C 1525, ff_cold at 125 °C 1514 | 53.8 | 100 |
| vco | 3 | 6839 | tt 2191, ss_hot 1875, ff_cold 2773 | 26.6 | 60 |
| pfdcp | 63 | 4380 | tt 61 and samples 1642, ss_hot 61 and 1378, ff_cold 68 and 1170 | 2.6 | 30 |
| duty | 60 | 3027 | samples at tt 893, ss_hot 909, ff_cold 1226 | 2.4 | 30 |
| plant | 3 | 1595 | tt 534, ss_hot 476, ff_cold 586 | 5.5 | 30 |
| gate | 3 | 1142 | tt 381, ss_hot 331, ff_cold 430 | 9.2 | 30 |
| pfd_late, logic, vmon, vcobias, cp_current, reset | 13 | 736 | pfd_late 634, logic 78, the rest 24 | 22.0 (logic) | 30 (logic 60) |
| faults | 7 | 2081 | filter_resistor_decade 1508, short_lock_window 513, pump_release_early 60 | 4.4 | 30 |
| flow | 1 | | | 48.6 | 90 |
| rintile_vco's vco | 3 | 365 | tt 118, ss_hot 105, ff_cold 142 | 3.9 | 30 |

The loop, model, flow and logic commands started together; the loop and the model's plain runs ended at 49 to 54 minutes, the flow at 48.6 and the logic at 22.0, and the model's 125 °C runs, started as places came free at 22.0 and 48.6 minutes, at 51.5 and 58.1. vco ran from 49 to 78 minutes, duty from 52 to 75, pfdcp from 74 to 86, the project's rows from 84 to 93, and the faults from 93.5 to 100.9 minutes. The loop, model and flow ended over half their time-outs, which the plan asks them to stay under.

## CI runs of revisions fa9c418, ddb2159, 36b48bb and 44eea62

Each run was `.ci/run` on a clean clone beside the project's shared folder, with an empty HOME, on 8 cores with nothing else running but, where a line says so, a small job niced by 19. fa9c418 is the present design: the ring's transmission-gate band switches, vcobias's 32-unit output stage and refbuf's later ref_clk. ddb2159 and 36b48bb change only the time-outs of signoff/rintile.toml, and 44eea62 the time-outs and the niceness of the drawn block's range bench, besides documents and comments. The same deck costs up to twice as much CPU from one run to the next on this host: the loop's three runs took 11 657 s in the run of fa9c418 and 17 265 s in that of 36b48bb.

The run of fa9c418 took 5111 s (85 min) and exited 2. rintile_vco ended SIGNOFF PASS (range_low and range_high 163.50 and 1089.37 MHz at tt, 116.38 and 814.15 MHz at ss_hot, 255.78 and 1536.46 MHz at ff_cold). rintile ended SIGNOFF FAIL only because the model's three plain runs were stopped at their 40-minute time-out, so jitter, jitter_stretch, relock, level_change and noise_gain_match had no figure; every other row had the figure that the run of 36b48bb gives below, vcobias_linearity open and listed, and the faults were caught 3 of 3. The loop ended at 42 to 47 minutes and the flow at 40.7 of its 45. ngspice CPU: loop 3899, 3535 and 4223 s at tt, ss_hot and ff_cold; vco 1405, 1231 and 1711 s; the model's 125 °C runs 1540 and 1493 s.

The run of ddb2159, with 55 minutes for the model and the flow, was stopped by hand at about 86 minutes, after the model's plain runs at tt and ff_cold had been stopped at 55 minutes (ss_hot ended at 53.7); the loop ended at 51 to 57 minutes and the flow at 46.

36b48bb gave the model and loop 80 minutes and the flow 70. Its landing run passed in 4340 s; no figure of that run is kept here. Its run here, with the plots' virtual environment being installed beside it, niced by 19, for about its first hour, took 7827 s (130.5 min) and exited 2. 162 and 40 unit tests passed. rintile ended SIGNOFF OPEN: spec passed 41 of 42 items in 7015 s, vcobias_linearity open and listed, and the faults check caught 3 of 3 in 585 s, the lock-window fault on lock_window_lead, the filter fault on loop_bandwidth and the logic fault on logic_bench. rintile_vco ended SIGNOFF FAIL: its range bench, niced by 10 beside rintile's first phase, took 21 to 23 minutes for band 0 at each corner on about 70 s of CPU, and was stopped at its 30-minute time-out at tt and ff_cold; ss_hot gave 116.38 and 814.15 MHz. Every figure of rintile's rows is in the README's Results. The figures kept from the run of fa9c418, every row's but those of pfd_late, the pump and vmon, are the same in both runs. ngspice CPU was 52 465 s for rintile:

| bench | commands | ngspice CPU (s) | by corner or fault (s) | longest command (min) | time-out (min) |
|---|---|---|---|---|---|
| loop | 3 | 17 265 | tt 5807, ss_hot 5299, ff_cold 6159 | 69.8 | 80 |
| model | 5 | 12 305 | tt 2626, ss_hot 2367, ff_cold 2788, tt at 125 °C 2405, ff_cold at 125 °C 2118 | 70.4 | 80 |
| vco | 3 | 7044 | tt 2244, ss_hot 1924, ff_cold 2876 | 29.1 | 30 |
| pfdcp | 63 | 4615 | tt 86 and samples 1571, ss_hot 89 and 1185, ff_cold 91 and 1592 | 2.2 | 30 |
| duty | 60 | 3229 | samples at tt 906, ss_hot 1044, ff_cold 1279 | 2.3 | 30 |
| plant | 3 | 1825 | tt 606, ss_hot 526, ff_cold 693 | 8.4 | 30 |
| restart | 3 | 1596 | tt 567, ss_hot 532, ff_cold 496 | 8.0 | 30 |
| gate | 3 | 1345 | tt 445, ss_hot 385, ff_cold 514 | 12.0 | 30 |
| pfd_late, cp_pulse, logic, vmon, vcobias, cp_current, reset | 15 | 928 | pfd_late 612, cp_pulse 192, logic 95, the rest 29 | 28.3 (logic) | 30 |
| faults | 7 | 2312 | filter_resistor_decade 1637, short_lock_window 606, pump_release_early 69 | 5.3 | 30 |
| flow | 1 | | | 62.7 | 70 |

The drawn block's range bench's runs that ended, band 0 at each corner and band 31 at ss_hot, used 292 s of CPU; the two stopped runs left no CPU record. The loop, model and flow started together and held the cores for the first 70 minutes; the model's 125 °C runs started at 28 and 63 minutes, as places came free; vco, duty and pfdcp ran from 64 to 105 minutes, the project's rows from 103 to 117, and the faults from 117 to 127 minutes.

44eea62 runs the drawn block's range bench unniced and gives rintile's vco and logic benches 60 minutes, the model and loop 100 and the flow 90. Its run here took 7007 s (116.8 min) and exited 0, with nothing else running. 162 and 40 unit tests passed. rintile_vco ended SIGNOFF PASS, its range bench done 4.7 minutes after it started, on 443 s of CPU, with the figures of fa9c418. rintile ended SIGNOFF OPEN: spec passed 41 of 42 items in 6295 s (vcobias_linearity open and listed), every row's figure the same as in the run of 36b48bb, and the faults check caught 3 of 3 in 529 s. ngspice CPU was 47 298 s for rintile: loop 15 068 (tt 5060, ss_hot 4554, ff_cold 5454), model 11 274, vco 6582, pfdcp 4158, duty 2914, faults 2113, plant 1520, restart 1486, gate 1163, pfd_late 691, cp_pulse 217, logic 83 and the rest 31. The longest commands against their time-outs: loop 61.0 of 100 minutes, model 62.5 of 100, flow 53.2 of 90, vco 28.5 of 60 and logic 24.4 of 60. The loop, model and flow held the cores for the first 61 minutes, vco, duty and pfdcp ran from 55 to 94 minutes, the project's rows from 93 to 105, and the faults from 105 to 114.

## CI run of revision cbaa9ff

`.ci/run` on a clean clone of revision cbaa9ff (8 cores, empty HOME, nothing else running) took 3962 s (66.0 min) and exited 0. 160 and 40 unit tests passed. rintile_vco ended SIGNOFF PASS with range_low and range_high alone on the drawn block (164.69 and 1081.02 MHz at tt). rintile ended SIGNOFF OPEN: spec passed 40 of 41 items in 3588 s (vcobias_linearity open and listed), and the faults check caught 3 of 3 in 268 s, the lock-window fault on lock_window_lead, the filter fault on loop_bandwidth and the logic fault on logic_bench. The ngspice CPU was 26 851 s, against 41 615 s in the run of c45a604 and the plan's 25 000 s. The loop, the flow and the model's three plain runs started together, with every bench but the loop and the flow niced (the model by 5, the rest by 10).

| bench | runs | ngspice CPU (s) | by corner or fault (s) | longest command (min) | budget (s) |
|---|---|---|---|---|---|
| loop | 3 | 9320 | tt 3081, ss_hot 2892, ff_cold 3347 | 37.6 | 7000 |
| model | 5 | 6383 | tt 1332, ss_hot 1223, ff_cold 1445, tt at 125 °C 1194, ff_cold at 125 °C 1188 | 37.2 | 5500 |
| vco | 3 | 3235 | tt 1047, ss_hot 908, ff_cold 1279 | 13.5 | 3500 |
| vco, drawn block | 3 | 257 | tt 83, ss_hot 74, ff_cold 99 | 19.7 | 250 |
| pfdcp | 63 | 2276 | tt 36 and samples 744, ss_hot 36 and 691, ff_cold 40 and 730 | 0.8 | 2700 |
| duty | 60 | 1549 | samples at tt 499, ss_hot 466, ff_cold 584 | 1.4 | 1800 |
| gate | 3 | 643 | tt 213, ss_hot 184, ff_cold 246 | 5.6 | 900 |
| restart, plant, pfd_late, cp_pulse, logic, vmon, vcobias, cp_current, reset | 25 | 2199 | restart 857, plant 814, pfd_late 345, cp_pulse 112, logic 55, the rest 16 | 16.8 (logic) | 1750 |
| faults | 7 | 989 | filter_resistor_decade 675, short_lock_window 271, pump_release_early 43 | 2.3 | 1500 |
| flow | 1 | | | 32.8 | |

The longest commands against their time-outs: loop 37.6 of 60 minutes, model 37.2 of 40, flow 32.8 of 45, and the drawn block's vco 19.7 and logic 16.8 of 30, both niced under the first phase's load with under 100 s of CPU. The run had two phases. For its first 37 minutes the three loop commands, the four first model commands and the flow held seven of the eight places, with about 27 threads on the 8 cores, and every one of them ended between 33 and 38 minutes. The rows that follow in the limits file (vco, duty, pfdcp) then ran from 34 to 54 minutes, the project's rows from 53 to 60, and the fault phase from 60 to 64. The longest chain is thus the first phase's CPU, about 17 700 s of loop, model and flow on 8 cores, and behind it the rest of the rows and the faults; no single command sets it.

`.ci/run` on a clean clone of revision d09fafa, which niced the model by 3 in place of 5 and ran the logic, reset and drawn block's range benches unniced, took 4331 s (72.2 min) and exited 0 with the same verdicts and every row's figure the same. The logic bench then ended at 3.2 minutes and the model's second 125 °C run started there, so five model runs shared the first phase: the model ended at 33.4 to 37.9 minutes, the loop at 42.5 to 45.8 and the flow at 40.9 of its 45, and the ngspice CPU rose to 29 257 s (loop 10 283, model 7540) under the heavier load. The next revision went back to the niceness of cbaa9ff.

Every row's figure was compared with the CI run of d49bb20, whose figures the README held before. These moved by more than their rounding:
- lock_settling: 99, 99 and 101 cycles at tt, ss_hot and ff_cold, against 63, 24 and 92, since the cycles are now counted within 50 ps of the error's mean over the last 20 cycles;
- lock: 45.2 and 29.7 ps at tt and ff_cold, against 44.6 and 30.2 ps, as in the run of fa2a3cf, whose settling run dropped the tap loads;
- static_phase_error: 10.8 to 90.7, 2.0 to 113.2 and 2.7 to 59.1 ps, against 10.3 to 98.3, 2.4 to 121.4 and 3.9 to 68.5 ps, and reference_spur −74.7, −77.3 and −77.5 dBc against −70.1, −72.1 and −72.2 dBc, since pfdcp's loop now starts near its settled phase and its window no longer holds the overshoot;
- duty_cycle: 48.41 to 50.88, 48.14 to 50.65 and 48.64 to 51.13%, against 48.31 to 50.69, 48.00 to 50.49 and 48.49 to 51.01%, since each sample now runs at vdd/2 on its nearest band, within 4.2% of 300 and 600 MHz, with 4 measured cycles;
- gate_pulse: 49.16, 48.79 and 49.33%, against 49.15, 48.85 and 49.38%, with the period law read from each code's own start and 2-cycle holds;
- the loop bandwidth, now the rows loop_bandwidth and loop_bandwidth_high of the plant bench: 1.847 to 2.096, 1.816 to 2.225 and 1.570 to 1.697 MHz, against the model bench's 1.85 to 2.08, 1.85 to 2.22 and 1.56 to 1.69 MHz, from the plant's four-code band law.

The model bench's figures, the transistor step runs' rows (model_phase_step at ss_hot read 8.94% against 8.95%), the vco rows, pfd_late, restart, cp_pulse, cp_current, vmon, vcobias and the flow's rows were the same.

## Bench runs for the sign-off's cost

These runs were made with `signoff sim signoff/rintile.toml BENCH --corner C` on working trees of the revisions named, each bench at one corner, with up to four such runs sharing the 8 cores. The same run's ngspice CPU moved by up to 30% with the load, and up to 60% for the short pfdcp and duty runs, so the CPU figures here compare only runs made side by side. The ring and vcobias come from their merged extraction and the other blocks are schematics, except where a run is named behavioural.

### Loop bench

The settling run's settling is now judged from the error's own mean: lock_settling counts the cycles at the run's end whose phase error at the ports lies within 50 ps of its mean over the last 20 cycles (`rtmeas settle --settled 20`), and the bench prints that mean. The lock row still reads the largest error over the last 20 cycles. At tt, on the deck that the bench wrote:

| Settling run at tt | lock error | mean of the last 20 cycles | cycles under 50 ps, from zero / from the mean | CPU |
|---|---|---|---|---|
| 600 MHz behavioural ring, as in CI (by hand) | 45.2 ps | 44.0 ps | 63 / 99 | 903 s |
| the same, through `signoff sim` with the new judgement | 45.2 ps | 44.0 ps | – / 99 | 638 s |
| phase domain, gear, default truncation tolerance | 65.7 ps | 51.8 ps | – / 99 | 447 s |
| phase domain, gear, trtol = 2 (by hand) | 44.5 ps | 42.7 ps | – / 100 | 661 s |

At ss_hot the settling run gave 48.7 ps with a mean of 47.2 ps and 99 cycles (lock_settling read 21 cycles there in the CI run of revision fa2a3cf, from zero). The phase-domain form, in which the divider integrates the fitted frequency of vctrl and makes fb_clk's edge through its output inverter, was not kept: with trap its long steps jumped over the feedback edge, and with gear at trtol = 2 it stopped with "timestep too small" on ref_in at 1.39 µs at ff_cold, and at trtol = 4 at 0.2 µs at tt. Where it ran it saved about 20%, far from the 150 s a corner aimed at.

The transistor step runs keep their holds. The compared windows, unchanged:

| Run | Preset settling | Lock window (frequency, power, edge count) | Correction sign | Compared with the model |
|---|---|---|---|---|
| phase step, 0 to 1.0 µs | 0 to 0.1 µs | 0.1 to 0.5 µs | 0.511 to 0.611 µs | phase, 0.5 to 1.0 µs |
| frequency step, 0 to 0.7 µs | | | | frequency, 0.2 to 0.7 µs |

With the frequency step at 0.1 µs (a 0.6 µs run, 710 s of CPU at tt against about 800 s) model_frequency_step read 22.65% against its 20% at tt, so the step stays at 0.2 µs. In the phase-step run at tt the phase error at the ports reads 142 ps at 0.11 µs, peaks at 171 ps at 0.17 µs and falls to 104 ps at 0.49 µs, while each cycle's output frequency lies within 599.6 to 600.3 MHz; the run starts near lock in frequency, not in phase, and no row reads its phase before the step. One run carrying both steps would take about 1.5 µs of loop, some 29 minutes at tt, and was not tried. The whole loop bench at tt took 3000 s of CPU and 26.4 minutes (blocks 683 s, phase-step run 1161 s, frequency-step run 710 s at 0.6 µs, settling run 447 s in the phase-domain form).

### Model bench

Each run of the model bench took 1380 to 1520 s of CPU (BENCH_JOBS = 2): at tt 1518 s and 1404 s at 125 °C, at ff_cold 1453 s and 1379 s. By group, at tt: band law 362 s, restart at seven levels and its fit runs 344 s, edge runs 245 s, pfd_late 146 s, fixed-code runs for drift and pushing 162 s and for the preset line 79 s, noise 132 s, cp_pulse 41 s. The coarse pfd_late of the model and loop benches no longer makes the pulse-width run, which the model never reads (22 s); every figure it prints was the same. Three cheaper sizings were tried and not kept, because each moved the plant past its rounding (doc/failures.md, model bench): band-law codes regrouped and sized from measured periods, fixed-code runs at 55 time steps a cycle, and restart runs without their idle reference cycle. At tt the second moved the jitter estimate from 8.011 to 8.421 ps.

### pfd_late and the faults

pfd_late sweeps in 200 ps steps and refines with one cycle at each 50 ps step of its bracket, with a point at zero phase error between the two sides. Its figures were the same at every corner (lead, lag and width 1.097 ns, 1.003 ns, 14.45 ps at tt, 1.544, 1.456, 14.84 at ss_hot, 0.799, 0.751, 8.68 at ff_cold), for 141, 137 and 174 s of CPU against about 350 s a corner before.

The plant bench, at one job (bandwidth over the levels, least margin):

| Corner | model bench, CI run of d49bb20 | plant bench | plant bench, nine band-law codes | plant bench, filter fault |
|---|---|---|---|---|
| tt | 1.85 to 2.08 MHz, 57.5° | 1.847 to 2.096 MHz, 57.41° | 1.852 to 2.084 MHz, 57.49° | 0.878 to 0.941 MHz, 8.01° |
| ss_hot | 1.85 to 2.22 MHz, 52.3° | 1.816 to 2.225 MHz, 52.20° | 1.847 to 2.218 MHz, 52.28° | 0.828 to 0.928 MHz, 8.76° |
| ff_cold | 1.56 to 1.69 MHz, 60.3° | 1.570 to 1.697 MHz, 60.29° | 1.561 to 1.686 MHz, 60.30° | 0.868 to 0.906 MHz, 6.60° |

It fits the band law on four codes at each voltage, for 262, 268 and 350 s of CPU against 488, 387 and 545 s with nine. With nine codes it gives the model bench's figures, so the moves (up to 1.7%, the least bandwidth at ss_hot) come from the four-code law, and 0.4 points of that from band 31 at 0.72 V read 0.5% slow after the step from band 16. The faults, each run at three corners as the fault check runs them: short_lock_window failed lock_window_lead (0.299 to 0.544 ns) for 366 s of CPU, and filter_resistor_decade failed loop_bandwidth (0.828 to 0.941 MHz) for 939 s, against 3861 s for its three model runs in the CI run of c45a604.

### pfdcp, duty and gate

Each pfdcp sample now measures its own ring: a first run of code 28 sizes the ring runs and names a band, and that band's two line runs from rest give v600 and Kvco, in place of the three-code band law. The closed loop of pfd, cp and lpf starts with fb_clk about 55 ps late at the ports, near its settled phase, and runs 6 settling cycles and a 6-cycle window at reltol = 2e-4, in place of 10 and 10 at 1e-4 (doc/failures.md, duty and pfdcp benches). Most of that loop's CPU goes to device evaluation in the 3 ns after each reference edge, in the detector and its delay chain (20.4 of 22.3 s). The follower copy and biasref's start cost under 1%. On one tt deck:

| reltol | CPU | settled phase |
|---|---|---|
| 1e-4 | 36.2 s | reference |
| 2e-4 | 23.0 s | within 2.7 ps over cycles 9 to 16 |
| 5e-4 | 21.2 s | about 10 ps off |
| 1e-3 | 17.6 s | jumps of 15 to 40 ps between cycles |

The duty bench names each sample's band from a short first run of code 16 at vdd/2 and runs each frequency on its band at vdd/2 from rest, with 4 measured cycles. An end band that lands more than 5% off also runs 0.1 V toward its frequency and then at the interpolated vctrl. The runs land within 4.2% of 300 and 600 MHz (about 1% before), where the duty moves by about 0.1 point per 50 mV of vctrl. The gate bench runs each code of its period law from the ring's start and holds clk_en 2 cycles low and 2 high at each of its 20 points.

| Bench at tt | CPU before / after, run side by side | figures before → after |
|---|---|---|
| pfdcp, plain run | 82.0 / 35.0 s | static phase error 50.7 → 46.1 ps, spur −70.1 → −74.7 dBc |
| pfdcp, 20 samples | | 10.3 to 98.3 → 10.8 to 90.7 ps |
| duty, plain run | 51.3 / 22.1 s | |
| duty, 20 samples | | 48.31 to 50.69 → 48.41 to 50.88% (ff_cold 48.49 to 51.01 → 48.64 to 51.13%) |
| gate | 394.6 / 257.8 s | 49.15 → 49.16% |

At revision cbaa9ff, `signoff sim` of pfdcp, gate and duty at ss_hot and ff_cold together (8 cores, 8.7 minutes) met static_phase_error (2.0 to 113.2 ps, worst ss_hot sample 8), reference_spur (−77.5 to −77.3 dBc) and gate_pulse (48.79 to 49.33%), and duty stopped at ss_hot: its first run, read over 5 ns, held a single edge of a slow sample. Read over 13 ns, duty at ss_hot gave 48.14 to 50.65%.

## CI run of revision fa2a3cf

`.ci/run` on a clean clone of revision fa2a3cf (8 cores, empty HOME, a read-only copy of the shared files beside it) took 7113 s (119 min) and exited 0. A model bench at tt from the working tree ran beside it for its first 5 minutes and its last 10. 152 and 32 unit tests passed. rintile_vco ended SIGNOFF PASS. rintile ended SIGNOFF OPEN: spec passed 37 of 38 items in 5489 s (vcobias_linearity open and listed), and the faults check caught 3 of 3 in 1506 s. The revision drops the tap loads from the settling run's copy of the top, takes six edge kicks a node in place of twelve and runs the divider's edge runs beside the other blocks'. Of the loop and model figures, which were compared with the run of d49bb20, only the settling run's moved: lock_error 45.2, 49.9 and 29.7 ps and 63, 21 and 92 cycles under 50 ps at tt, ss_hot and ff_cold, against 44.6, 49.9 and 30.2 ps and 63, 24 and 92. The jitter estimate was 8.011, 9.370 and 7.762 ps (9.927 and 9.207 ps in the 125 °C runs), within 0.002 ps of the twelve-kick figures, and the transistor runs' rows were unchanged. The other benches' figures were not compared.

The settling run took 926 s of CPU at tt and 881 s at ss_hot under CI's load, against 1187 s at tt for the old form on a quiet machine. A 0.6 µs copy of the tt deck took 21 619 accepted time points against 31 291 with the tap loads, and its feedback edges lay within 4.4 ps of the old form's, the spread that other time-step settings gave. With six kicks a node the edge terms of the model bench at tt moved by 6 to 15% (white) and up to 30% (flicker), and the edge runs took 183 s of CPU against 383 s.

The whole run barely moved. The spec runs' ngspice CPU fell (loop 9952 s, model 8023 s), but the sign-off starts the loop at ff_cold only once a model run has ended, at 71 minutes into this run, and it runs the filter fault's three model runs two at a time after every other run, which took 25 minutes here with the machine mostly idle. The model bench now takes four runs at once, so that both tails shorten. That change was run once with `signoff sim signoff/rintile.toml model --corner tt` (exit 0, the same figures), not through a whole `.ci/run`.

## CI run of revision d49bb20

`.ci/run` on a clean clone of revision d49bb20 (8 cores, empty HOME, a read-only copy of the shared files beside it, nothing else running after its first minutes) took 7169 s (119 min) and exited 0. 152 and 32 unit tests passed, and the finger test passed on every circuit and both extractions. `signoff run signoff/rintile_vco.toml` ended SIGNOFF PASS. `signoff run signoff/rintile.toml` ended SIGNOFF OPEN: spec passed 37 of 38 items, the open one being vcobias_linearity (listed), the stretch row jitter_stretch was missed at ss_hot (it gates nothing, listed), and the faults check caught 3 of 3. The logic bench passed its 21 cases. Its figures are in the README's Results. Wall times of the longest commands, from the first to the last file written in each run folder:

| command | tt | ss_hot | ff_cold | time-out |
|---|---|---|---|---|
| loop | 50.6 min | 48.4 min | 34.7 min | 60 min |
| model (plain corner and at 125 °C) | 29.9 and 28.3 min | 28.1 min | 31.8 and 29.9 min | 40 min |
| vco (rintile) | 20.5 min | 18.4 min | 23.4 min | |
| gate | 11.3 min | 9.8 min | 12.9 min | |
| flow (no corner, two threads) | 24.7 min | | | |

The ngspice CPU read from the .cpu files of the run folders was 36 328 s in rintile's spec runs (loop 11 010, model with its block runs 9256, pfdcp 5779, vco 3604, duty 3350, gate 1246), 3393 s in the drawn block's vco runs and 4141 s in the faults. The model bench's edge runs, new in this revision, add about 5300 s of CPU over the three corners and their 125 °C runs, and with every bench at its three corners at once the loop at tt came within 10 minutes of its time-out and the model at ff_cold within 8 minutes of its own. Neither is well inside its time-out under this load (signoff/pending, ci_time).

## CI run of revision 3b191da

`.ci/run` on a clean clone of revision 3b191da, with the controller's repairs, took 5068 s (84 min) on 8 cores, with one model build and logic run beside it for about 3 minutes, and exited 0. 144 and 32 unit tests passed (rtl.rescale and the supply-step shape test among them). rintile_vco ended SIGNOFF PASS. rintile ended SIGNOFF OPEN: spec passed 37 of 38 items (vcobias_linearity open and listed) and the faults check caught 3 of 3, pump_release_early among them on the new logic bench. The logic bench passed 21 cases. The model bench gave relock_us 0.259, 0.319 and 0.279 µs and level_change_us 1.86, 1.64 and 1.76 µs at tt, ss_hot and ff_cold (1.74 and 1.72 µs at 125 °C), each the worst of runs with no flag and with vhi or vlo up. The largest supply step with no interruption of clk_out was 60 mV everywhere with both flags down, and 30 mV with vhi up (10 mV at ff_cold). The flow bench, on two threads, took 17.7 minutes and gave 2.720 ns of setup and 0.111 ns of hold slack with 4691 standard cells. The loop took 35.5, 34.3 and 26.9 minutes, and every other figure matched the run of f89a341.

## CI run of revision f89a341

`.ci/run` on a clean clone of revision f89a341 (8 cores, empty HOME, a read-only copy of the shared files beside it) took 5750 s (96 min) and exited 0. 144 and 27 unit tests passed, and the finger test passed on every circuit and both extractions. `signoff run signoff/rintile_vco.toml` ended SIGNOFF PASS. `signoff run signoff/rintile.toml` ended SIGNOFF OPEN: spec passed 37 of 38 items, the open one being vcobias_linearity (listed), and the faults check caught 3 of 3. The stretch rows were met: jitter_stretch 7.597 to 8.705 ps (an estimate from sensitivities and device noise) and reference_spur −72.2 to −70.1 dBc. Its figures are in the README's Results. This revision differs from cee4e7c by the restart deck's cleared launch flip-flops, the bench library's shared functions and pfdcp's band-law and line commands, and its restart run at tt and 125 °C passed (skew 141.9 ps at level 6 in the model bench's sub-bench).

During the run a second OpenROAD flow, the model's Verilator builds and the logic bench ran beside it for about 40 minutes, so the machine carried 15 or more processes on 8 cores for much of it and the wall times below are longer than CI alone would give. Wall times from the first to the last file written in each run folder:

| command | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 43.0 min | 42.4 min | 34.3 min |
| vco (rintile) | 20.0 min | 18.2 min | 22.7 min |
| vco (drawn block) | 18.9 min | 17.0 min | 21.7 min |
| model (plain corner and at 125 °C) | 17.1 and 16.9 min | 16.2 min | 19.5 and 17.7 min |
| gate | 11.4 min | 9.6 min | 13.6 min |
| flow (no corner) | 21.3 min | | |

The ngspice CPU read from the .cpu files of the run folders was 29 669 s in rintile's spec runs (loop 9814, model with its block runs 5980, pfdcp 4558, vco 3281, duty 3046, gate 1137, pfd_late 919, restart 792), 3096 s in the drawn block's vco runs and 3615 s in the faults, 36 380 s in all against 19 540 s for e0e9a97. The settling run takes 1148 s at tt, and pfdcp's own ring runs repeat for every mismatch sample. Spread perfectly, that is 76 minutes on 8 cores and about 5 hours on 2, past CI's 120-minute limit there (doc/attempts/ci_time.md).

## CI run of revision cee4e7c

`.ci/run` on a clean clone of revision cee4e7c took 3937 s (66 min) and exited 2. The unit tests (150 and 27) and the finger test passed, rintile_vco ended SIGNOFF PASS and the faults check caught 3 of 3, but rintile ended SIGNOFF FAIL: the relock row's model bench at tt, 125 °C stopped in its restart sub-bench (level 6: a feedback edge at 2.08 ns came before the detector was released). The settling runs gave lock_error 44.6, 49.9 and 30.2 ps with 63, 24 and 92 cycles under 50 ps at tt, ss_hot and ff_cold. The restart deck now starts the detector's launch flip-flops cleared (doc/failures.md), and the run of f89a341 above passed.

## CI run of revision e0e9a97

`.ci/run` on a clean clone of revision e0e9a97 (8 cores, empty HOME, a read-only copy of the shared files beside it) took 3010 s (50 min) and exited 0. 73 and 27 unit tests passed, and the finger test passed on every circuit and both extractions. `signoff run signoff/rintile_vco.toml` ended SIGNOFF PASS. `signoff run signoff/rintile.toml` ended SIGNOFF OPEN: spec passed 34 of 35 items, the open one being vcobias_linearity (2.033, 2.131 and 2.197% at tt, ss_hot and ff_cold, listed), and the faults check caught 3 of 3. The stretch rows were met: jitter_stretch 7.592 to 8.748 ps (an estimate from sensitivities and device noise) and reference_spur −76.5 to −70.8 dBc. Its figures are in the README's Results. Wall times of the longest commands, from the first to the last file written in each run folder:

| command | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 19.0 min | 18.0 min | 13.7 min |
| vco (rintile) | 13.5 min | 12.0 min | 15.4 min |
| vco (drawn block) | 13.0 min | 11.5 min | 15.2 min |
| model (plain corner and at 125 °C) | 11.5 and 11.0 min | 10.3 min | 11.7 and 10.9 min |
| flow (no corner) | 11.5 min | | |

The ngspice CPU read from the .cpu files of the run folders was 14 923 s in rintile's spec runs (loop 4223, model with its block runs 3926, vco 2371, duty 1750, pfdcp 1326), 2260 s in the drawn block's vco runs and 2357 s in the faults. The previous CI run, of revision 277c5c0 before the redesign, took 3855 s (64 min).

## Controller flow

The flow bench (flow/run.sh, OpenROAD-flow-scripts from $FLOW_HOME on one thread) ran in the release run above: setup slack 2.711 ns (slow corner; 3.555 ns fast), hold slack 0.096 ns (fast corner, the removal check from rst_n to the reset synchroniser; 0.259 ns slow), a derate of 5.00% early and late measured on the worst register path, and 0 routing violations. The routed controller holds 2736 standard cells, 337 of them flip-flops, and 16 077 fill cells, in a core of 318.24 × 313.74 µm (99 845 µm², 43% of it cells) and a die of 353.61 µm square. The constraints' only exception declares ref_clk and fb_clk asynchronous; rst_n, level_req, standby_req, late, vhi and vlo take plain input delays, so their paths to a first synchroniser stage are timed for setup and hold. fb_clk is timed at 4.11 ns, band 31 at ff_cold on the schematic ring (1458.3 MHz) divided by 6. Three runs through `signoff sim` took 9 min 24 s to 9 min 44 s on one thread with the machine loaded to about 6 of 8 cores.


## Power by block

benches/power_blocks.sh repeated the loop bench's run started in lock from each corner's folder of the release run of revision 0eef26b, with each analog block's vdd pin through its own zero-volt meter in a bench-local copy of the analog top (extracted ring and vcobias, other blocks schematic). At tt vcobias drew 1726 µW (51.6%), the ring 1088 µW (32.5%), outbuf 201 µW (6.0%), cp 134 µW, biasref 87 µW, the divider 52 µW, pfd 38 µW, refbuf 10 µW and vmon 6 µW; at ss_hot and ff_cold vcobias took 42.4% and 59.8%. The sums, 3.342, 2.434 and 4.777 mW, equal the loop bench's figures. Each lock run took 335 to 372 s of CPU, the three side by side. The controller is not in the run. The datasheet holds the whole table.

## Drawn ring and bias

The vco bench was run with `signoff sim` on signoff/rintile_vco.toml at each corner, with the ring and vcobias from their merged extraction and biasref on its schematic, and at the four crossings below from a scratch configuration with the same cells. None of the crossing runs is in CI.

| corner | band 0 low | band 31 high | overlap | period linearity | Kvco at 600 MHz (band, vctrl) | pushing |
|---|---|---|---|---|---|---|
| tt | 170.0 MHz | 1009.9 MHz | 79.8% | 1.007% | 425 MHz/V (18, 0.591 V) | 214 %/V |
| ss_hot | 111.1 MHz | 752.9 MHz | 89.4% | 2.955% | 609 MHz/V (31, 0.602 V) | 238 %/V |
| ff_cold | 251.0 MHz | 1365.9 MHz | 61.8% | 1.160% | 329 MHz/V (9, 0.649 V) | 168 %/V |
| ss_cold (ss, 1.14 V, −40 °C, wcs) | 120.7 MHz | 653.6 MHz | 86.2% | 1.134% | 418 MHz/V (31, 0.715 V) | 252 %/V |
| ff_hot_low (ff, 1.14 V, 125 °C, bcs) | 156.1 MHz | 1148.2 MHz | 84.5% | 2.372% | 550 MHz/V (16, 0.596 V) | 163 %/V |
| ss_hot_bcs (ss, 1.14 V, 125 °C, bcs) | 110.7 MHz | 764.2 MHz | 89.9% | **3.425%** | 590 MHz/V (31, 0.594 V) | 237 %/V |
| ff_cold_wcs (ff, 1.26 V, −40 °C, wcs) | 252.2 MHz | 1345.7 MHz | 58.0% | 1.137% | 287 MHz/V (10, 0.557 V) | 182 %/V |

The extracted ring runs at 0.90 to 0.94 of its schematic at the same code and vctrl, far above the 0.45 to 0.8 that the plan allowed for, because the stage devices' own capacitance dominates each output and every output carries only 35 to 44 fF of wire. Band 16 at vmid spans 372.8 MHz (ss_cold) to 797.4 MHz (ff_cold), a corner spread of 2.14:1, and the 5.9:1 range of a corner exceeds 1.2 times twice that spread (5.1:1). The range is centred within about 5%: 600 MHz at ss_cold needs band 31 at 0.715 V, 9% below its top, and band 0's bottom at ff_cold lies 16% below 300 MHz. So the legs were not re-centred. Period linearity at ss_hot_bcs misses by 0.43%, as it did on the schematic (3.451%), and stays listed with its mend.

With the extracted ring, Kvco at ss_hot rose from 557 to 609 MHz/V, and the model bench at ss_hot printed 59.9° at level 0. C2 went from 0.9 to 0.7 pF, which the model puts at 62.0° and 2.52 MHz there from the same fitted plant (jitter 10.39 against 10.59 ps). The sign-off run gives the figures of the built filter at every corner.

## Redesigned converter and re-centred ring

vcobias was redesigned for the 0.44 to 0.74 V span that its stack holds, in fingers of at most 10 µm, redrawn and extracted, and the ring re-centred on it with 7 fixed half-unit legs and bias diodes of 21 leg units. These runs were made with `signoff sim` on the working design before its CI run, one bench and corner a command with several side by side: the ring and vcobias from their merged extraction and the other blocks on their schematics. The crossings were added as corners in a scratch configuration that includes signoff/rintile.toml. The CI run of revision e0e9a97 gave the same corner figures, except period linearity at ss_hot, 1.877% in rintile's own vco bench, which holds biasref, against 1.870% on the drawn block alone.

The vco bench (signoff/rintile_vco.toml at the corners, the scratch configuration at the crossing):

| corner | band 0 low | band 31 high | overlap | period linearity | Kvco at 600 MHz (band, vctrl) | pushing |
|---|---|---|---|---|---|---|
| tt | 164.7 MHz | 1081.0 MHz | 79.4% | 1.010% | 772 MHz/V (16, 0.599 V) | 259 %/V |
| ss_hot | 117.2 MHz | 807.0 MHz | 87.2% | 1.870% | 865 MHz/V (27, 0.590 V) | 259 %/V |
| ff_cold | 257.7 MHz | 1540.8 MHz | 61.3% | 1.282% | 538 MHz/V (8, 0.577 V) | 230 %/V |
| ss_hot_bcs | 117.1 MHz | 819.7 MHz | 86.9% | 2.004% | 817 MHz/V (27, 0.584 V) | 259 %/V |

Every corner keeps 10% of margin on the range (band 0 at most 270 MHz, band 31 at least 660 MHz), and period linearity is inside 2.5% at the corners and 3% at ss_hot_bcs, where it was 3.425% before. The model bench picks its operating point at vmid, which is vdd/2 and so 0.57 V at ss_hot, and there puts 600 MHz in band 28 at 0.566 V (level 6), one band above the vco bench's choice at the middle of the span.

The vcobias bench, at the corners and the four crossings:

| corner | least vds − vdsat (device, vctrl) | I0 droop | output branch at 0.44 V | inverse_error_pct | power at 0.59 V |
|---|---|---|---|---|---|
| tt | 122.8 mV (XMD1, 0.44 V) | 1.061% | 580 µA | 2.033% | 2.368 mW |
| ss_hot | 57.2 mV (XMKD, 0.74 V) | 0.907% | 388 µA | 2.131% | 1.578 mW |
| ff_cold | 96.5 mV (XMD1, 0.44 V) | 1.152% | 981 µA | 2.197% | 3.982 mW |
| ss_cold | 92.9 mV (XMK1, 0.44 V) | 1.186% | 327 µA | 3.094% | 1.349 mW |
| ff_hot_low | **−4.1 mV** (XMKD, 0.74 V) | 1.022% | 677 µA | 1.594% | 2.639 mW |
| ss_hot_bcs | 57.2 mV (XMKD, 0.74 V) | 0.864% | 385 µA | 2.423% | 1.580 mW |
| ff_cold_wcs | 99.0 mV (XMD1, 0.44 V) | 1.186% | 994 µA | 1.738% | 3.993 mW |

The headroom row covers the three corners, all met. At ff_hot_low the least figure is the sink diode XMKD, whose drain is its gate, so it carries its current as a diode does, but the mirror that copies it into the follower sinks then sits at the edge of saturation by the model's vdsat at the top of the span. It is listed with the crossings.

The model bench, at each corner, its 125 °C run and at ff_hot_low (jitter an estimate from sensitivities and device noise):

| run | jitter | bias part | bandwidth over the levels | least phase margin | relock | level change |
|---|---|---|---|---|---|---|
| tt | 7.628 ps | 6.18 ps | 1.86 to 2.09 MHz | 63.1° | 0.279 µs | 1.40 µs |
| tt at 125 °C | 9.418 ps | 8.05 ps | 1.92 to 2.27 MHz | 62.1° | 0.259 µs | 0.60 µs |
| ss_hot | 8.748 ps | 6.96 ps | 1.87 to 2.25 MHz | 62.0° | 0.259 µs | 0.60 µs |
| ff_cold | 7.592 ps | 6.56 ps | 1.56 to 1.69 MHz | 62.7° | 0.299 µs | 1.36 µs |
| ff_cold at 125 °C | 8.851 ps | 7.60 ps | 1.91 to 2.13 MHz | 62.1° | 0.299 µs | 1.22 µs |
| ff_hot_low | 9.435 ps | | 1.88 to 2.20 MHz | 61.8° | 0.299 µs | 1.10 µs |

The five largest devices of the bias's variance are XMND, XMBD, XMO, XMA1 and XMB1 at ss_hot, and at tt and ff_cold the band-4 and band-3 switches of the ring and XMPD join them. At the crossings, vmon gave its high threshold at 0.666 V (0.736 V at ff_cold_wcs) and its low one at 0.456 to 0.504 V, with 17.0 to 22.4 mV of hysteresis, inside 0.65 to 0.74 and 0.44 to 0.53 V, and the pump 19.0 to 28.8 µA with at most 2.24% mismatch. pfd_late, biasref, duty, the divider and outbuf_duty were not rerun at the crossings on this design.

## Filter and phase margin

With each corner's AC impedance of lpf.sp, the pump current with ibias from biasref, Kvco of 465, 625 and 355 MHz/V, N = 12 and the 10 ns sampling delay, calculated and not simulated:

| filter | tt | ss_hot | ff_cold |
|---|---|---|---|
| 14 kΩ, 40 pF, 1.2 pF | 2.07 MHz, 62.7° | 2.70 MHz, 56.6° | 1.67 MHz, 64.2° |
| C2 = 0.8 pF alone | 2.11 MHz, 66.4° | 2.80 MHz, 61.8° | 1.69 MHz, 66.7° |
| 12.5 kΩ, 40 pF, 0.9 pF (built) | 1.89 MHz, 66.2° | 2.51 MHz, 63.0° | 1.53 MHz, 65.1° |

C2 = 0.8 pF alone puts ss_hot above the plan's 2.6 MHz, because biasref's current and the wcs resistor raise the loop gain there. The earlier 58.1° for ss_hot did not use the corner resistance. The reference ripple of the built filter is 0.38 mV at tt and 0.66 mV at ss_hot (pfd, cp and lpf at zero phase error over 10 cycles). The model bench prints the same figures per level from its fitted plant.

## Pump start-up

The cp_pulse bench closes the pump ten times with a first pulse 8 ns after cp_en rises, one for each width (0.3, 0.5, 1, 2 and 5 ns) and polarity, and compares its charge with the steady charge of the same pulse. With the current sources switched off by cp_en, the first pulse delivered 29.0% at tt, 25.0% at ss_hot and 32.7% at ff_cold. With the sources running and cp_en steering, it delivers 98.86, 98.89 and 98.82%. Twenty mismatch seeds of the pump gave 0.93 to 2.92% between up and dn at tt, 1.55 to 3.21% at ss_hot and 0.98 to 3.33% at ff_cold. Twenty seeds of vmon at ss_hot and at ff_cold gave a threshold sigma of 3.3 to 3.6 mV, high_rise 0.738 to 0.831 V and low_fall 0.387 to 0.441 V.

## Ring stop (R6)

benches/ring_stop.sh runs vcobias, ring and outbuf with its load (100 fF and one sg13g2_buf_16), with vmid from biasref loaded by the pump's input diode as in the vco bench. It stops the ring at 20 phases of one period at 300 and at 600 MHz with clk_en held high, restarts it after each stop, and reports the narrowest clk_out pulse over all 40 stops. The band for each target is the one nearest it at the middle of the control range, and vctrl comes from a straight-line fit of the period through the second, middle and second-last of the control steps that benches/lib.sh defines. A stop that does not show as a long low time on clk_out fails the bench.

The bench is not in CI. `make ring-stop` runs it through `signoff sim` on benches/ring_stop.toml, which adds the bench to signoff/rintile.toml, so every corner gets the sign-off's own header (models, supply, temperature and passives) and netlist. RING_STOP_CORNERS selects the corners (tt ss_hot ff_cold by default), and two run at once.

We ran `make ring-stop` at revision e0e9a97, with the redesigned vcobias and the re-centred ring from their merged extraction and outbuf and biasref on their schematics.

| corner | narrowest pulse | at 300 MHz | at 600 MHz | band and vctrl (300, 600 MHz) | wall time | CPU |
|---|---|---|---|---|---|---|
| tt | 772.8 ps | 1550 ps | 772.8 ps | 4 at 0.586 V, 15 at 0.647 V | 6.5 min | 320 s |
| ss_hot | 737.3 ps | 1480 ps | 737.3 ps | 7 at 0.661 V, 26 at 0.636 V | 5.9 min | 295 s |
| ff_cold | 797.2 ps | 1561 ps | 797.2 ps | 0 at 0.606 V, 8 at 0.579 V | 5.8 min | 348 s |

All 20 stops at each frequency were seen at every corner and no runt leaves the IP. The narrowest pulses are full ones, at least 88% of a half period. The wall time of a corner runs from the first to the last file written in its run folder. tt and ss_hot ran side by side and ff_cold after them, so the three corners took 703 s (11.7 min) from the first file to the last, with a loop bench running beside them.

Before the redesign, at revision a089cfd with the central 80% of the control range at 0.38 to 0.74 V, the bench gave 791.5, 773.8 and 774.1 ps at tt, ss_hot and ff_cold.

The earlier form of the bench, with an ideal 0.6 V vmid and a central 80% of 0.36 to 0.84 V, gave 734.5, 736.6 and 731 ps at tt, ss_hot and ff_cold.

## Restart skew (R3)

The restart bench (CI, every corner) restarts ring, vcobias and divider through their retime flip-flops as the controller does, for every level, and compares the first feedback edge with the first reference edge at the detector, corrected to the exact target frequency. With the divider on stage 3 of the ring (eight stage delays to its first counted edge):

| corner | skew, levels 0 to 6 | widest first pulse | CPU |
|---|---|---|---|
| tt | −168.8, −128.2, −109.0, −79.4, −57.7, −43.2, −29.6 ps | 0.712 ns | 297 s |
| ss_hot | −94.2, −42.8, −10.0, −23.4, +25.6, +44.9, +76.8 ps | 0.990 ns | 255 s |
| ff_cold | −169.3, −116.3, −100.9, −70.5, −45.7, −25.0, −12.0 ps | 0.542 ns | 279 s |

With the divider on stage 2 the skew reached −454 ps at ff_cold and 300 MHz. At ff_cold the seven levels land in bands 0, 1, 3, 4, 5, 7 and 8, so no two adjacent levels share a band (R13). The widest first pulse at ss_hot is mostly the detector's own reset overlap of 0.63 ns.

## Oscillator

The vco bench at each corner, schematic, 32 codes and 7 points from 0.36 to 0.84 V each, vmid from biasref:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band 0, lowest | 186.2 MHz | 125.0 MHz | 266.9 MHz |
| band 31, highest | 1101.8 MHz | 838.8 MHz | 1458.3 MHz |
| least overlap | 77.4% | 88.5% | 61.2% |
| period linearity, worst band | 1.071% | 2.978% | 1.135% |
| Kvco at 600 MHz (band, vctrl) | 461.8 MHz/V (15, 0.611 V) | 557.0 MHz/V (26, 0.597 V) | 333.0 MHz/V (8, 0.636 V) |
| supply pushing at 600 MHz | 199 %/V | 224 %/V | 162 %/V |
| band 16 at 0.60 V | 617.5 MHz | 447.7 MHz | 851.0 MHz |
| CPU | 855 s | 777 s | 1098 s |

The corner spread at a fixed code is 1.90:1 (band 16 at 0.60 V, ss_hot to ff_cold). The pushing is about five times the plan's Kvco/2, because the output current of the reciprocal-current law follows vdd through its (Vdd − ...)² term, so a 60 mV supply step moves the frequency by about 12%. Period linearity at ss_hot is met by 0.02%. With 40 ns of settling, the two worst bands at ss_hot read 2.35% and 2.56%, so the bench's 12 ns of settling still carries some of vcobias's slow settling. The vcobias output branches carry 275 µA at ss_hot and 0.36 V, 557 µA at tt and 0.60 V and about 990 µA at ff_cold and 0.84 V, which puts vcobias at about 1.67 mW at tt (from the operating point's device currents) against the plan's 1.2 mW.

## Noise sources

The noise run of the model bench (benches/noise.sh) at the 600 MHz band and vctrl gives these impulse sensitivity figures and free-running phase noise at 1 MHz. They are estimates from simulated sensitivities and device noise, not a noise simulation of the oscillating ring.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Gamma_rms, Gamma_dc | 0.671, −0.003 | 0.615, 0.004 | 0.691, 0.001 |
| q_max | 258.8 fC | 239.2 fC | 282.1 fC |
| L(1 MHz) free-running, ring and bias | −101.6, −92.6 dBc/Hz | −101.8, −91.8 dBc/Hz | −102.0, −94.4 dBc/Hz |
| CPU | 83 s | 85 s | 98 s |

Halving the kick charge at tt moved no edge advance by more than 0.06 ps, and two kick placements at ss_hot gave a2 and a3 within about 10%, the sampling error of 24 kicks. The bias noise leads at every corner. At 1 kHz most of its flicker comes from XMO (31%), XMOR (17%), XMND (16%), XMA1 (7%), XMBD (6%) and XMB1 (5%).

## Duty cycle and static phase error

The duty and pfdcp benches were run with a few mismatch samples at each corner before the sign-off run ran all 20; the README has the figures of all 20. The pfdcp bench then had refbuf in the reference path. It now drives ref_clk directly and repeats a run that ngspice stops with "timestep too small" with a smaller maximum step (doc/failures.md).

| corner | duty, plain and samples | phase error, plain and samples | reference spur, plain and samples |
|---|---|---|---|
| tt | 53.13%, 53.03 to 53.45% (4) | 50.5 ps, 33.5 to 55.2 ps (4) | −74.5, −79.4 to −73.0 dBc |
| ss_hot | 53.14%, 52.86 to 53.07% (2) | 50.9 ps, 45.6 to 59.4 ps (2) | −74.8, −74.0 to −72.1 dBc |
| ff_cold | 53.45%, 53.40 to 53.57% (2) | 33.0 ps, 32.0 to 37.5 ps (2) | −76.9, −76.4 to −76.2 dBc |

The pfdcp bench's settled window was then cut from 20 to 10 reference cycles, with its drift check on the means of the first and last five, which nearly halved its CPU (about 21 s a run, from 38 s). `signoff sim` with two samples at each corner gave, schematic: static phase error 53.5 ps plain and 21.2 to 43.4 ps at tt, 56.4 ps and 12.9 to 38.5 ps at ss_hot, 34.4 ps and 9.4 to 27.0 ps at ff_cold; reference spur −72.6, −71.8 and −76.7 dBc plain.

The duty cycle sits near 53% because the ring's tap_out runs at 53.2% at vdd/2 and outbuf passes it on. Mismatch moves it by about ±0.3%. The feedback edge lags in every pfdcp run, by the pump's net charge of about 1.2 fC a cycle at zero phase error.

## Loop bench and run times

The loop bench (benches/model.sh loop) measures the blocks at its corner with two tasks at a time, fits the model's plant, and then runs three transistor loops side by side from the presets of that fit: a 2.5 ns phase step and a 0.5% reference frequency step, each at 0.2 µs and followed for 0.5 µs, and a run started in lock whose last 20 reference cycles (0.1 to 0.5 µs) give the lock rows and the power. The presets come from two runs of the 600 MHz code at 0.55 and 0.65 V, measured from 30 ns, since a ring started from rest runs up to 3% fast for its first 20 ns. An earlier form measured from 10 ns, left the preset 2 mV low and sat 200 ps off before the step, which took its lock window to 374 ps at tt. The loop's restart skew comes from the restart runs at level 6 alone, N = 12, the only level that its runs use.

The form before this one ran each step 0.25 µs after the pump closed and 1.1 µs after it, and took the lock rows from the last 20 cycles of the frequency-step run. In the `.ci/run` of that form on a clean clone (8 cores, every bench at its corners side by side), the commands took these wall times:

| command | tt | ss_hot | ff_cold |
|---|---|---|---|
| vco | 10.4 min | 9.2 min | 11.8 min |
| model (plain corner and at 125 °C) | 13.0 and 12.6 min | 12.7 and 12.9 min | 14.0 and 12.7 min |
| loop | 28.7 min | 25.8 min | 24.7 min |
| ngspice CPU of the loop command | 2152 s | 1878 s | 2256 s |
| of it, the two transistor runs | 974 and 962 s | 844 and 852 s | 984 and 984 s |

A machine that runs ngspice 1.5 times slower would have taken 37 to 43 minutes a corner, well over 30 minutes, so the lock rows now take the specification's two-run form and the step runs hold 0.5 µs after the step, where the model's distance from the transistors peaks: cutting the compared data of that run at 0.5 µs after each step moved either agreement figure by less than 0.2 points. The spec rows run in the order of the locked rows, so the loop commands start once the vco, duty, pfdcp and model commands have left places in the pool of eight.

Simulator options were tried on the tt loop deck alone (one thread each, folder outside the project, not kept): no maximum step cut the CPU by 10% but moved feedback edges by 500 ps; a 50 ps maximum step cut 15% and moved them 200 ps; reltol = 2e-3 cut 16% and moved them about 20 ps; gear integration and a looser abstol took longer. The deck keeps trapezoidal integration and a 33 ps maximum step.

`signoff sim` of the loop bench at the three corners at once (nine ngspice on 8 cores, nothing else running), schematic:

| corner | wall | ngspice CPU | phase, frequency, lock runs | lock_error_ps | freq_error_pct | power_mw | phase, frequency step agreement | preset band, vctrl |
|---|---|---|---|---|---|---|---|---|
| tt | 582 s | 1395 s | 400, 398, 285 s | 110.8 | 0.0041 | 3.272 | 6.94%, 12.66% | 15, 0.6067 V |
| ss_hot | 507 s | 1194 s | 340, 338, 239 s | 40.3 | 0.0027 | 2.339 | 5.77%, 10.24% | 26, 0.5946 V |
| ff_cold | 646 s | 1523 s | 437, 426, 303 s | 147.7 | 0.0001 | 4.675 | 6.64%, 13.85% | 8, 0.6301 V |

The run started in lock holds its preset's residue in the window: the lock error is 40 to 148 ps against 135 to 153 ps in the last 20 cycles of the earlier frequency-step run, and the frequency error under 0.005%.

In the `.ci/run` of revision 379ccc5 on a clean clone (8 cores, empty HOME), the whole run took 3336 s (56 min): the unit tests, 2644 s of spec runs and 669 s of fault runs. For its last 6 minutes a vco bench of the drawn ring ran beside it on two more cores. The commands took these wall times, from the first to the last file written in each run folder:

| command | tt | ss_hot | ff_cold |
|---|---|---|---|
| vco | 10.6 min | 9.2 min | 12.2 min |
| model (plain corner and at 125 °C) | 14.8 and 14.5 min | 12.9 and 13.7 min | 15.6 and 14.5 min |
| loop | 24.3 min | 23.0 min | 17.5 min |
| pfd_late | 7.5 min | 6.9 min | 8.0 min |
| transistor runs of the loop (phase, frequency, lock), CPU | 511, 516, 398 s | 466, 459, 334 s | 481, 506, 360 s |

The loop commands at tt and ss_hot started at 15 minutes beside the six model commands, with some 20 ngspice on the 8 cores, and the one at ff_cold at 27 minutes, once a model command had ended. The ngspice CPU of the spec runs was 18 600 s (loop 5367, model 5051, vco 2770, duty 2057, pfdcp 1664, restart 822, pfd_late 742), so the spec runs kept the 8 cores busy for 88% of their time, and the fault runs added 2850 s, most of it the model bench at three corners. On a machine that runs ngspice 1.5 times slower the longest commands would take about 36 minutes (loop, time-out 60), 23 minutes (model, time-out 40) and 18 minutes (vco, time-out 30), and the whole run about 83 minutes, against the aim of 30. Reaching that aim needs the ngspice CPU of the whole run about halved, and it is listed in signoff/pending.

In the `.ci/run` of revision 9af37f7 on a clean clone (8 cores, empty HOME), with the ring and vcobias extracted and the two configurations run side by side, the whole run took 3238 s (54 min). signoff/rintile.toml took 2590 s of spec runs and 621 s of fault runs, and signoff/rintile_vco.toml 948 s of spec runs beside it. A helper ran the controller's OpenROAD flow on one core for the first 20 minutes of it. Wall times of the commands:

| command | tt | ss_hot | ff_cold |
|---|---|---|---|
| vco (rintile) | 14.3 min | 13.0 min | 15.9 min |
| vco (drawn block) | 13.8 min | 12.5 min | 15.8 min |
| model (plain corner and at 125 °C) | 12.3 and 11.6 min | 10.7 and 10.6 min | 12.8 and 11.9 min |
| loop | 20.2 min | 19.0 min | 14.8 min |
| pfd_late | 6.4 min | 6.3 min | 6.8 min |

The ngspice CPU was 21 240 s: 16 320 s in the spec runs of rintile (loop 4805, model 4175, vco 2514, duty 1903, pfdcp 1446), 2386 s in the drawn block's vco runs and 2535 s in the faults. On a machine 1.5 times slower the loop would take about 30 of its 60 minutes, the model 19 of its 40, and the vco commands, which start beside each other, about 24 of their 30, and the whole run about 81 minutes.

## First closed loop

The first loop bench (since replaced by the loop half of benches/model.sh) first picked its band and vctrl from two short oscillator runs and then ran the closed loop on every block's transistors at 600 MHz, N = 12, from a 2.5 ns reference phase step. The hand runs below used a 3 µs (tt) or 2.5 µs loop run on one thread while other benches shared the machine. It then ran 2.5 µs in CI.

| corner | loop run | lock_error_ps | freq_error_pct | power_mw | CPU of the loop run |
|---|---|---|---|---|---|
| tt | 3 µs | 24.7 | 0.0001 | 2.80 | 1989 s |
| ss_hot | 2.5 µs | 10.9 | 0.0002 | 2.05 | 1372 s |
| ff_cold | 2.5 µs | 12.8 | 0.0004 | 3.97 | 1582 s |

At tt the phase error falls below 200 ps within 0.4 µs of the step and then settles with the filter's zero (R·C1 = 0.56 µs): 56 ps at 1.2 µs, 35 ps at 1.6 µs and 24 ps at 3 µs. A corner took over 30 minutes of CPU at 3 µs.

In the sign-off run of `make check` with the 2.5 µs loop run, the three corners ran side by side with the other benches on 8 cores:

| corner | band choice runs | closed loop (2.5 µs) | whole command | lock_error_ps |
|---|---|---|---|---|
| tt | 384 s | 1497 s | 1881 s | 25.6 |
| ss_hot | 334 s | 1339 s | 1673 s | 10.9 |
| ff_cold | 441 s | 1567 s | 2008 s | 12.8 |

The closed loop itself takes 22 to 26 minutes of CPU a corner, and the whole command 28 to 34 minutes, over 30 at tt and ff_cold. The whole sign-off run took 44 minutes of wall time.

The loop was closed on behavioural blocks first (`make loop-behavioural`, ideal blocks with Icp = 25 µA, Kvco = 0.44 GHz/V, 14 kΩ, 40 pF and 1.2 pF): it settles within 100 ps in 0.82 µs, with 1.96 MHz of bandwidth and 63° of phase margin with the half-period sampling delay. The blocks were then swapped for transistors one at a time. Each step locked:

| step | blocks on transistors | lock_error_ps | freq_error_pct | CPU |
|---|---|---|---|---|
| 1 | lpf | 1.3 | 0.0001 | 29 s |
| 2 | as 1, and refbuf | 1.2 | 0.0002 | 84 s |
| 3 | as 2, and biasref, vcobias and ring | 3.2 | 0.0009 | 1010 s |
| 4 | as 3, and cp | 13.4 | 0.0001 | 1130 s |
| 5 | as 3, and the divider | 2.1 | 0.0011 | 1652 s |
| 6 | as 4, and the pfd | 27.1 | 0.0000 | 2256 s |
| all | every block, outbuf with its load included | 24.7 | 0.0001 | 1989 s |

With the measured Icp, Kvco and an AC fit of the filter, the phase margin with the half-period sampling delay is 63.1° at tt (2.01 MHz), 58.1° at ss_hot (2.51 MHz) and 64.2° at ff_cold (1.66 MHz), calculated, not simulated. ss_hot missed the plan's 60° because of the Kvco spread, which led to the filter of the next section.

## Crossings

The specification's ranges allow four crossings outside the three sign-off corners. They are run as corners of a scratch configuration, and none of them is in CI.

| crossing | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | −40 °C | wcs |
| ff_hot_low | ff | 1.14 V | 125 °C | bcs |
| ss_hot_bcs | ss | 1.14 V | 125 °C | bcs |
| ff_cold_wcs | ff | 1.26 V | −40 °C | wcs |

### Current design

These runs were made at revision c322b05 with `signoff sim CONFIG BENCH --corner CROSSING`, one bench and crossing a command. CONFIG was a scratch configuration that includes signoff/rintile.toml and adds the four crossings as corners, with command benches for benches/biasref.sh and benches/divider.sh, which have no entry of their own. pfdcp, duty and gate ran the ring and vcobias from their merged extraction and the other blocks on their schematics. pfd_late, biasref and the divider ran on their schematics. pfdcp and duty ran the 20 mismatch samples of their rows with the fixed seeds, and pfdcp its nominal run as well. At most three ngspice ran at once, on 8 cores shared with other work.

| bench: figure (row, limit) | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| pfd_late: late threshold, lead / lag (lock_window_lead and lock_window_lag, 0.7 to 1.6 ns) | 1.092 / 1.008 ns | 1.249 / 1.201 ns | 1.544 / 1.456 ns | 0.799 / 0.751 ns |
| pfd_late: up − dn width at aligned pins (pump_width_match, at most 20 ps) | 14.43 ps | 8.45 ps | 14.84 ps | 8.76 ps |
| pfd_late: reset pulse | 0.658 ns | 0.449 ns | 0.676 ns | 0.346 ns |
| pfdcp: static phase error, nominal and 20 samples (static_phase_error, at most 300 ps) | **not run** | 37.2 ps, 1.9 to 82.6 ps | 46.5 ps, 7.2 to 112.3 ps | 35.3 ps, 5.7 to 68.4 ps |
| pfdcp: reference spur, nominal (reference_spur, stretch, at most −35 dBc) | **not run** | −71.3 dBc | −70.3 dBc | −75.7 dBc |
| pfdcp: band, v600 and Kvco, nominal | | 12, 0.574 V, 749 MHz/V | 26, 0.590 V, 937 MHz/V | 8, 0.581 V, 514 MHz/V |
| gate: shortest pulse at 300 / 600 MHz (gate_pulse, at least 45%) | **not run** | 49.09 / 48.86% | 49.53 / 48.74% | 49.87 / 49.31% |
| duty: 20 samples at 300 / 600 MHz (duty_cycle, 45 to 55%) | **not run** | 48.36 to 50.09 / 48.25 to 49.58% | 48.80 to 50.48 / 48.03 to 49.60% | 49.29 to 51.01 / 48.63 to 50.18% |
| biasref: ibias, vmid, start-up | 7.766 µA (−22.3%), 0.570 V, 0.78 µs | 11.32 µA, 0.570 V, 0.63 µs | 9.61 µA, 0.570 V, 0.74 µs | 10.35 µA, 0.630 V, 0.64 µs |
| divider: count errors, f_max, power | 0, 1353 MHz, 44.5 µW | 0, 2227 MHz, 48.4 µW | 0, 1390 MHz, 45.0 µW | 0, 2641 MHz, 57.8 µW |

Wall time of each command:

| bench | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| pfd_late | 275 s | 290 s | 275 s | 315 s |
| pfdcp, two samples at once | 195 s (failed) | 710 s | 715 s | 915 s |
| gate | 220 s (failed) | 325 s | 260 s | 360 s |
| duty | 545 s (failed) | 830 s | 780 s | 1050 s |
| biasref | 3 s | 5 s | 5 s | 5 s |
| divider | 240 s | 285 s | 220 s | 290 s |

At ff_hot_low, ss_hot_bcs and ff_cold_wcs every row with a limit is met. biasref and the divider give the same figures as on the earlier design, as neither block has changed.

At ss_cold pfdcp, duty and gate did not run, so static_phase_error, reference_spur, duty_cycle and gate_pulse have no figure there. Each failed at every sample while setting up its oscillator, because its holds and settings were sized for a faster ring than the one that ran there:
- pfdcp's first band run at 0.59 V found band 8 at 249 MHz (4.02 ns), where its hold was sized from corner_speed for 2.52 ns, which takes −40 °C as faster, so the hold held fewer than 3 cycles.
- The period law of duty and gate put band 28 at vdd/2 (0.57 V) at 390 to 412 MHz over duty's 20 samples and at 401 MHz in gate's run, and their 300 MHz settings then ran at 322 to 345 MHz and 331 MHz, more than 5% off.

The vco bench, which holds range_low and range_high, was then run at ss_cold from the same configuration (revision c322b05, `signoff sim CONFIG vco --corner ss_cold -j 3`, ring and vcobias extracted). It stopped on band 0, whose 0.44 V step gave fewer than 5 cycles in a window sized by corner_speed, and gave no figure. The range at ss_cold has not yet been measured on the present ring, whose band switches are now transmission gates.

The reset pulse has no row. At ss_cold and ss_hot_bcs it lies above the plan's 0.4 to 0.6 ns, and at ff_cold_wcs below it, as at ss_hot and ff_cold (signoff/pending, reset_overlap).

On this design, vmon, cp_current and vcobias ran at the four crossings and the vco bench at ss_hot_bcs (section 'Redesigned converter and re-centred ring'), the model bench at ff_hot_low, and restart at the four crossings (section 'Matched detector, re-centred restart, clock-gate retime and settling run'). refbuf, cp_pulse, ring_stop, noise and the loop bench were not run at the crossings, nor the vco bench at ff_hot_low and ff_cold_wcs.

### Earlier design

The runs below are of the design before vcobias, the ring, the detector and the pump were redesigned. Each block's shortest bench was run once at each crossing.

| block, bench | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| pfd, pfd_late: lead, lag, overlap | 1.094, 1.006, 0.603 ns | 1.229, 1.221, 0.423 ns | 1.479, 1.496, 0.632 ns | 0.799, 0.751, 0.329 ns |
| vmon: high rise, low fall, hysteresis | 0.746 V, 0.394 V, 19.9 mV | 0.746 V, 0.400 V, 15.5 mV | 0.746 V, 0.395 V, 19.5 mV | 0.8245 V, 0.436 V, 21.5 mV |
| cp: up, dn, mismatch, leak, first pulse | 18.31, 18.23 µA, 1.02%, −0.75 pA, 98.74% | 29.48, 29.94 µA, 3.42%, 0.168 nA, 99.06% | 24.69, 24.68 µA, 1.91%, 0.154 nA, 98.94% | 24.88, 24.96 µA, 1.66%, −4.3 pA, 98.80% |
| biasref: ibias, vmid, start-up | **7.443 µA (−25.6%)**, 0.570 V, 0.78 µs | 11.76 µA, 0.570 V, 0.64 µs | 9.95 µA, 0.570 V, 0.75 µs | 9.89 µA, 0.630 V, 0.64 µs |
| biasref with its rsil share (now built) | 7.766 µA (−22.3%), 0.570 V, 0.78 µs | 11.32 µA, 0.570 V, 0.63 µs | 9.61 µA, 0.570 V, 0.74 µs | 10.35 µA, 0.630 V, 0.64 µs |
| lpf: R, C1, C2 | 13.62 kΩ, 43.99 pF, 0.993 pF | 11.48 kΩ, 36.02 pF, 0.814 pF | 11.48 kΩ, 36.02 pF, 0.814 pF | 13.62 kΩ, 43.99 pF, 0.993 pF |
| loop at 600 MHz, calculated: bandwidth, margin | 1.32 MHz, 67.6° | **2.70 MHz**, 63.4° | 2.19 MHz, 65.0° | 1.35 MHz, 67.6° |
| vco: band 0 low, band 31 high | 138.2, 731.1 MHz | 163.5, 1223.9 MHz | 124.6, 852.2 MHz | 267.95, 1436.1 MHz |
| vco: overlap, linearity | 83.9%, 1.377% | 82.9%, 2.386% | 89.0%, **3.451%** | 57.4%, 1.134% |
| vco: Kvco at 600 MHz (band), pushing | 403.8 MHz/V (29), 272 %/V | 610.5 MHz/V (14), 151 %/V | 591.8 MHz/V (26), 223 %/V | 302 MHz/V (8), 163 %/V |
| duty at 300 and 600 MHz, no mismatch | **55.16%**, 54.79% | 52.40%, 52.42% | 53.10%, 52.95% | 53.37%, 53.39% |
| the same with outbuf's first inverter at p/n 4.7 (now built) | 52.38%, 51.21% | 48.36%, 47.94% | 49.94%, 48.75% | 50.51%, 50.19% |
| divider: count errors, f_max, power | 0, 1353 MHz, 44.5 µW | 0, 2227 MHz, 48.4 µW | 0, 1390 MHz, 45.0 µW | 0, 2641 MHz, 57.8 µW |
| outbuf_duty at 600 and 300 MHz, outbuf before its first inverter was skewed | 49.41, 49.72% | 50.71, 50.41% | 49.91, 49.92% | 50.44, 50.30% |

The loop figures use each crossing's own Icp and the vco bench's Kvco there, with N = 12 and the 10 ns sampling delay. The divider counts well past the ring's highest frequency at every crossing. Four rows missed here. Two are mended and rerun at every crossing (doc/attempts/crossing_biasref.md and doc/attempts/crossing_duty.md); the other two are listed in signoff/pending with their attempts. The mends found by block runs alone, before those attempts:
- biasref at ss_cold: the supply (through XMR), the cold, ss and res_wcs each take 6 to 7% of ibias. XR1 at 21.8 µm gives 7.61 µA there and 10.22 µA at tt. Now mended by a share of rsil in the source resistance, which cuts the current's rise with temperature about tt.
- the loop bandwidth at ff_hot_low: Icp·Kvco·R moves 2.07:1 over the crossings, against the plan's 2:1 window, so no trim of R or Icp holds both ends. A pump current that tracks 1/R of the filter's rppd gives 1.65 to 2.49 MHz (calculated).
- period linearity at ss_hot_bcs: the three bands measured bow alike, so the bias is the cause. vcobias's 1/I alone is 1.87% nonlinear there (1.46% at ss_hot), and XRD at 10 µm gives 1.66%. The ring was not rerun with it.
- the duty cycle at ss_cold: outbuf_duty gives 49.4% there, so the skew comes from the ring tap. Raising the first tap inverter's threshold by about 3 points of duty is the candidate. Now mended so: the first tap inverter runs at p/n 4.7 with the gate width of inv_2.

At ss_cold pfd_late found no operating point until it skipped the first direct iteration (noopiter, now in the bench), and the duty bench's two-code law chose a setting 8% off 300 MHz, so that figure came from the vco run's settings. divider.sh and outbuf_duty.sh now include the kit's cell netlist, which their loads need. refbuf, restart, ring_stop, pfdcp, noise, the model and the loop were not run at the crossings. The first loop's crossings of refbuf and of the earlier pump:

| crossing | refbuf | cp before the enable change |
|---|---|---|
| ss, −40 °C, 1.14 V, res_wcs | rise 66 ps, hysteresis 286 mV | mismatch 1.26%, leak about 1 pA |
| ff, 125 °C, 1.14 V, res_bcs | hysteresis 184 mV | mismatch 3.29%, leak 0.27 nA |
| ff, 125 °C, 1.26 V, wcs | | mismatch 2.84%, leak 0.31 nA |

## Block benches at the corners, first loop

| bench | figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| refbuf | delay, rise, hysteresis | 332 ps, 56 ps, 254 mV | 409 ps, 76 ps, 232 mV | 273 ps, 41 ps, 260 mV |
| biasref | ibias, vmid, start-up | 10.03 µA, 0.600 V, 0.69 µs | 9.03 µA, 0.570 V, 0.74 µs | 11.49 µA, 0.630 V, 0.64 µs |
| cp_current | up, dn, mismatch, leak | 25.05, 25.12 µA, 1.58%, −2.5 pA | 24.94, 25.04 µA, 1.82%, 0.15 nA | 25.25, 25.37 µA, 1.91%, −4.3 pA |
| pfd_late | late threshold lead, lag; reset overlap | 1.057, 1.043 ns; 0.449 ns | 1.479, 1.496 ns; 0.632 ns | 0.799, 0.751 ns; 0.329 ns |
| divider | count errors, f_max, power | 0, 1942 MHz, 50 µW (42 µW before the stage-3 tap) | 0, 1390 MHz, 37 µW | 0, 2641 MHz, 47 µW |
| outbuf_duty | duty at 600 and 300 MHz | 49.94%, 49.87% | 49.91%, 49.92% | 50.44%, 50.30% |

With the lock-window delay cut to 1 ns from the start of the pulse (the plan's first form, planted by tests/faults/short_lock_window.patch), late is set at 0.41 ns leading and 0.32 ns lagging at tt, which shows the case of the second review. The divider's f_max covers N = 6, 8 and 12, and N = 8 fails first because its 7 to 8 step ripples through all four stages. Eight mismatch seeds of the pump (mos_tt_mismatch) gave 1.1 to 3.8% between up and dn.
