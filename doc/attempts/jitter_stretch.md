The stretch goal holds the jitter estimate to 9 ps. Every figure here is the model bench's estimate from the ring's impulse sensitivity function and the .noise of the devices, shaped by the loop and integrated from 10 kHz to 25 MHz at 600 MHz, not a noise simulation of the oscillating loop. The sign-off run of revision 9af37f7 gives 9.14 ps at tt, 10.41 ps at ss_hot and 8.88 ps at ff_cold on the extracted ring and vcobias, of which the model's bias source, vcobias with the band switches, gives 8.1 to 9.3 ps. The breakdown below puts most of that, at the offsets that count, in vcobias's converter rather than in its output branches. Best figures: 7.549 ps at tt and 8.015 ps at ss_hot (attempt 3, schematic vcobias copy with the extracted ring), at 2.438 mW of vcobias at tt against the plan's 1.2 mW.

Each attempt is a copy of circuits/vcobias.sp run through the model bench (`signoff sim CONFIG model --corner C`) from a scratch configuration: signoff/rintile.toml with the vcobias cell pointing at the copy and without its layout and extracted keys, so the runs hold vcobias on its schematic, the extracted ring (build/merged), and the other blocks on their schematics. The configuration includes a copy of the limits without the relock row's 125 °C run, and the bench ran with BENCH_JOBS=1; both only shorten the run and leave the jitter figure alone. Each run took 8 to 11 minutes of wall time. None of them is in CI.

## The frozen vcobias

The same configuration on an unchanged copy gives 9.126 ps at tt and 10.391 ps at ss_hot, within 0.02 ps of the extracted vcobias. By source:

| source | tt | ss_hot |
|---|---|---|
| vcobias | 8.240 ps | 9.293 ps |
| ring | 2.901 ps | 2.646 ps |
| pump | 1.579 ps | 2.317 ps |
| filter resistor | 1.711 ps | 2.440 ps |
| vmid | 1.245 ps | 1.818 ps |
| total | 9.126 ps | 10.391 ps |

With the other sources as they are, 9 ps needs vcobias at or under 8.10 ps at tt and 7.71 ps at ss_hot, that is 3% and 31% less of its noise power. A .noise of vcobias alone (vctrl 0.60 V, the ring's measured gains of 2.45 and −0.735 GHz/V on vbn and vbp at tt, 2.03 and −0.518 GHz/V at ss_hot) splits its frequency noise by device:

| offset | tt | ss_hot |
|---|---|---|
| 10 kHz | XMO 31%, XMOR 17%, XMND 16%, XMA1 8%, XMBD 7% | XMO 27%, XMOR 19%, XMND 12%, XMA1 8%, XMBD 8% |
| 1 MHz | XMO 17%, XMBD 14%, XMB1 12%, XMND 11%, XMA1 11%, XMOR 9% | XMBD 17%, XMB1 13%, XMA1 12%, XMO 11%, XMOR 8% |
| 3 MHz | XMBD 18%, XMB1 15%, XMA1 12%, XMO 11%, XMND 9% | XMBD 19%, XMB1 15%, XMA1 13%, XMO 7%, XMRM 7% |

Below about 100 kHz the flicker noise of the output devices and of the replica's single unit leads. At 1 to 3 MHz, where the loop stops suppressing the oscillator's noise and most of the integral lies, the channel noise of the converter's I0 sources (XMBD, XMB1, XMRM) and of its square-law load XMA1 leads: they run at the converter's small current I0, and their noise moves vg, and so every output unit at once.

## Attempt 1: output devices at twice the length

XMOR and each of the 18 output units at 3.6/2 µm in place of 1.8/1 µm, XMND and XMNM at 69/2 µm and XMPD at 219/2 µm, at the same current. XMND's width was set so that the ring's legs keep their current (201.7 against 199.3 µA at tt and 0.36 V, 126.7 against 125.6 µA at ss_hot); at the frozen width ratio, 90 µm, they lost 37%.

| figure | tt | ss_hot |
|---|---|---|
| jitter (vcobias part) | 8.527 ps (7.544 ps) | 10.773 ps (9.620 ps) |
| vcobias power | 1.716 mW | 1.020 mW |
| inverse_error_pct | 1.433% | 2.068% (2.266% at ff_cold) |

At tt the bias's fitted flicker term (noise.bias.a3 in the plant) fell from 3.80e8 to 2.07e8 and its white term (noise.bias.a2) rose from 561 to 609. At ss_hot the flicker term fell from 4.18e8 to 2.67e8 but the white term, which leads there, rose from 1062 to 1226. The preset moved from 0.599 to 0.582 V on band 31 and the fitted Kvco there from 591 to 612 MHz/V, and the pump and resistor parts rose too (2.547 ps each against 2.317 and 2.440 ps). The longer output devices meet 9 ps at tt and miss it further at ss_hot.

## Attempt 2: more output current

18 output units raised to 30 (5/3 of the current), with XMND and XMNM at 75 µm in 15 fingers and XMPD at 182.5 µm in 20 fingers, so that vbn, vbp and the legs' current stay at the frozen values (199.3 µA at tt, 0.36 V): 2.626 mW at tt, output branches 458 to 772 µA at ss_hot, inverse_error_pct 1.448, 2.034 and 2.252%. Its model run at ss_hot gives 10.978 ps (vcobias part 9.906 ps) against 10.391 ps for the frozen copy, with the preset at the same point (band 31, 0.599 V); the bias's white term rose from 1062 to 1183 and its flicker term moved from 4.18e8 to 4.02e8. At 1 to 3 MHz at ss_hot the output devices give under a fifth of vcobias's noise, and the noise on vg, which leads, moves every unit alike, so more units do not lower it. The model bench was not run at tt on this copy (a screening run read 9.037 ps there).

## Attempt 3: the converter and its references at three times the current

Every device of the replica, the I0 references, the followers and the converter at three times its width with its fingers kept, XRD as three of its resistors in parallel, and the output stage as 6 units of 5.4 µm (the same devices as before), so the output law and current stay and only I0 triples. The legs read 186.4 µA at tt and 0.36 V (6% under the frozen current), which the model bench's band fit takes in.

| figure | tt | ss_hot |
|---|---|---|
| jitter (vcobias part) | 7.549 ps (6.367 ps) | 8.015 ps (6.313 ps) |
| vcobias power | 2.438 mW | 1.461 mW |
| inverse_error_pct | 1.521% | 2.069% (2.285% at ff_cold) |

The bias's white term fell from 561 to 298 at tt and from 1062 to 430 at ss_hot, its flicker term from 3.80e8 to 2.64e8 and from 4.18e8 to 2.35e8. The worst phase margin over the levels fell from 65.8° to 63.5° at tt and from 62.6° to 60.3° at ss_hot, with the presets at band 19 and 0.607 V (tt) and band 31 and 0.637 V (ss_hot). The other rows were not run on this copy: the vco bench's range, overlap and period linearity, the loop bench and ff_cold.

## Screening runs and filters

Before the model bench, each copy went through benches/noise.sh run by hand at the frozen copy's 600 MHz point (band 18 at 0.5871 V, band 31 at 0.5991 V), with the frozen copy's fitted plant and only the noise keys replaced. These runs scatter by more than the differences sought: the frozen copy alone gave 9.272, 9.126 and 9.449 ps at tt at 0.580, 0.587 and 0.595 V, with the ring's measured gain on vbp between −0.735 and −0.811 GHz/V, and attempt 1 read 9.505 ps at tt there against 8.527 ps from its own model run. They served only to choose what to run, and their figures are quoted only as screening. They also covered two filters:
- an I0 reference filter, about 200 kΩ of rppd (0.5 by 385 µm) from XMBD's diode to the gates of XMB1, XMB2 and XMRS with 2.4 pF of cap_cmim to vdd, read 10.41 ps at tt and 10.92 ps at ss_hot, worse: below its corner near 330 kHz the resistor's thermal noise on the I0 gates exceeds the noise it removes, and a corner low enough to filter the 1 to 3 MHz band with a resistor quiet enough would need nanofarads;
- a filter on vbp and vbn was not run. Its pole sits in the oscillator's control path, so it must stay well above the loop's 1.4 to 2.5 MHz bandwidth to keep the phase margin, while the noise that counts lies from about 1 MHz up; a pole above 20 MHz leaves almost all of it.

## Analysis

At ss_hot the bias's noise in the 1 to 3 MHz band, where the loop no longer suppresses the oscillator, sets the figure, and that noise comes from the converter's I0 path, not from the output stage. Longer output devices cut the flicker that leads at tt and meet 9 ps there (8.527 ps), but leave ss_hot at 10.773 ps. More output units leave the noise carried on vg untouched, since it moves every unit alike (10.978 ps at ss_hot with 5/3 of the current). Raising I0 threefold with the converter, its replica and references scaled alike is the only attempt that meets 9 ps at both corners (7.549 and 8.015 ps). It costs 0.70 mW over the frozen vcobias, 2.438 mW at tt against the plan's 1.2 mW, so it deepens the vcobias_power miss, and it takes 2.3° of phase margin at ss_hot, leaving 60.3° against the plan's 60°. A twofold I0 (2.076 mW at tt) read 9.060 ps at ss_hot in a screening run, which is too coarse to say whether it would clear 9 ps in its own model run.

So the goal is out of reach with this bias within the vcobias power budget. Reaching it means carrying the tripled converter, and with it the plan's power budget for vcobias raised to about 2.5 mW or taken from elsewhere. It also changes circuits/vcobias.sp, which LVS holds the drawn vcobias to: the replica, references, followers and converter at three times their width would have to be redrawn in layout/vcobias.tcl and extracted again, and the vco, duty, restart and loop benches run again on the new extraction, since the ring's legs read 6% under the frozen current with this copy.

## The redesigned converter: met

The converter, its replica and references now run at about four times their first current in 10 µm fingers, vcobias stays inside the plan's new budget of 2.5 mW at tt, and the output diodes are made of the ring's own leg units. The model bench (`signoff sim` at each corner on the working design before its sign-off run: the ring and vcobias from their merged extraction, the other blocks on their schematics) meets the stretch goal at every corner. Its estimates and the bias's part of them are in doc/runs.md, section 'Redesigned converter and re-centred ring', and the CI run's in the README's Results. The bias is led by XMND (23 to 32% of the bias's variance), XMBD and XMO, and at tt and ff_cold by the band-4 and band-3 switches. The item leaves signoff/pending.

## The model's added terms: missed at ss_hot

The model now adds the edge paths, the pump's flicker by the square of its duty, the hold leakage of every block on vctrl and vcobias's pole from vctrl to the ring (Loop model and logic bench notes, section Jitter). The model bench at ss_hot on revision 9dac193 (`signoff sim signoff/rintile.toml model --corner ss_hot`, the ring and vcobias from their merged extraction, the other blocks on their schematics) gives 9.368 ps, over the 9 ps goal, and tt and ff_cold still meet it; the CI run's figures are in the README's Results. The edge paths add little (0.2 to 0.4 ps each at ss_hot, summed in power). Most of the rise comes from the pole, which at 12.7 MHz at ss_hot takes phase at the crossover, so the loop peaks and passes more of the ring and bias noise near its bandwidth. The same bench with the filter's 0.7 pF ripple capacitor removed gave 9.158 ps at ss_hot (doc/attempts/phase_margin.md, attempt 1), the best figure, and that change was not kept. The item is back in signoff/pending.
