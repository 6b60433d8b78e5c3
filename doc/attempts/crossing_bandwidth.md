The crossing runs listed a loop bandwidth of 2.70 MHz at ff, 125 °C, 1.14 V and bcs passives (ff_hot_low), against the plan's 1.3 to 2.6 MHz with at least 60° of phase margin. That figure was calculated at 600 MHz from the crossing's pump current, the schematic ring's Kvco there (610.5 MHz/V) and the filter as it then was (C2 = 0.9 pF, without the blocks on vctrl). On the extracted ring the model puts it at 2.68 MHz, at level 0. Best figures: 2.45 MHz at ff_hot_low with at least 1.50 MHz in every model run and 1.44 MHz calculated at ss_cold, from a pump current that takes 30% of itself from a copy of the bias's replica current (attempt 3, rescaled plants, no circuit); and 2.53 MHz with at least 1.33 MHz in every model run listed, from the pump currents of biasref as it now stands in the working tree (with its rsil share) and the filter resistor at 12.2 kΩ (rescaled plants).

Model figures below come from the model bench (benches/model.sh model) run with `signoff sim` from scratch configurations: the ring and vcobias from their merged extraction, the other blocks on their schematics, with a crossing added as a corner or the filter replaced by a copy. Figures marked "rescaled" come from `rtmodel` on a fitted plant with filter.r_ohm or the pump currents scaled and everything else as fitted. "Calculated" figures use the crossing tables of doc/runs.md and the model's loop gain at 600 MHz, N = 12. None of these runs is in CI. Each bandwidth is given as the lowest and highest of the seven levels, and every jitter figure is the model's estimate from sensitivities and device noise, not a noise simulation.

## Attempt 1: the crossings on the extracted ring

The model bench at ff_hot_low (ff, 1.14 V, 125 °C, bcs), built filter (12.5 kΩ), 11.4 minutes of CPU:

| level | band, vctrl | Kvco | bandwidth | phase margin |
|---|---|---|---|---|
| 0 (300 MHz) | 4, 0.604 V | 321 MHz/V | 2.68 MHz | 62.5° |
| 1 to 5 | | | 2.34 to 2.45 MHz | 63.4° to 63.7° |
| 6 (600 MHz) | 17, 0.571 V | 550 MHz/V | 2.31 MHz | 63.9° |

Jitter 11.47 ps, relock 0.279 µs, level change 1.16 µs. At 600 MHz the extracted ring's Kvco is 10% below the schematic's, and the calculation with the built filter gives 2.43 MHz there; but level 0 sits higher, because the lowest bands have the highest relative gain (Kvco/N of 53.5 MHz/V at level 0 against 45.8 at level 6). So the miss stands, at 2.68 MHz, and moves to level 0.

The low end was run the same way at ff_cold_wcs (ff, 1.26 V, −40 °C, wcs): 1.31 to 1.45 MHz, at least 67.2°, jitter 9.26 ps, relock 0.299 µs, level change 1.86 µs. The calculation from the vco bench's Kvco there (287 MHz/V) gave 1.28 MHz, below the model's 1.33 MHz at level 6, whose fitted Kvco is 309 MHz/V. Calculated at level 6 with the extracted ring's Kvco and the built filter, ss_cold gives 1.36 MHz and ss_hot_bcs 2.18 MHz. Over the sign-off runs and the two crossings run in the model, its bandwidth spans 1.31 to 2.68 MHz, 2.05:1, against the window's 2:1.

## Attempt 2: the filter resistor

The bandwidth follows R closely here, and the phase margin hardly moves, since C2's pole stays far above the crossover. Rescaled plants of the sign-off run's model bench (tt, ss_hot, ff_cold and their 125 °C runs) and of the two crossing runs above:

| run | 12.5 kΩ (built) | 12.2 kΩ | 12.0 kΩ |
|---|---|---|---|
| tt | 1.76 to 1.92 MHz | 1.72 to 1.88 MHz | 1.70 to 1.85 MHz |
| ss_hot | 2.16 to 2.50 MHz | 2.12 to 2.45 MHz | 2.09 to 2.41 MHz |
| ff_cold | 1.36 to 1.50 MHz | 1.33 to 1.47 MHz | 1.31 to 1.45 MHz |
| tt at 125 °C | 2.29 to 2.59 MHz | 2.24 to 2.53 MHz | 2.20 to 2.49 MHz |
| ff_cold at 125 °C | 2.37 to **2.65** MHz | 2.31 to 2.59 MHz | 2.28 to 2.55 MHz |
| ff_hot_low | 2.31 to **2.68** MHz | 2.26 to **2.62** MHz | 2.22 to 2.58 MHz |
| ff_cold_wcs | 1.31 to 1.45 MHz | **1.28** to 1.42 MHz | **1.26** to 1.40 MHz |

At 12.0 kΩ the phase margin is at least 62.9° everywhere, the jitter at the three corners 9.29, 10.53 and 9.06 ps (9.14, 10.41 and 8.88 ps at 12.5 kΩ), relock at most 0.319 µs and level change at most 1.84 µs. A copy of lpf.sp at 12.0 kΩ was also run through the model bench itself:

| run | bandwidth | phase margin | jitter | relock | level change |
|---|---|---|---|---|---|
| ff_cold at 125 °C | 2.28 to 2.56 MHz | 63.0° | 10.66 ps | 0.299 µs | 1.10 µs |
| ff_cold | 1.31 to 1.45 MHz | 63.5° | 9.07 ps | 0.299 µs | 1.42 µs |
| ss_hot | 1.98 to 2.29 MHz | 63.8° | 10.82 ps | 0.279 µs | 1.04 µs |
| ff_hot_low | 2.15 to 2.49 MHz | 63.2° | 11.90 ps | 0.299 µs | 1.16 µs |
| tt | 1.70 to 1.85 MHz | 65.7° | 9.38 ps | 0.279 µs | 1.26 µs |
| tt at 125 °C | 2.10 to 2.38 MHz | 63.7° | 11.66 ps | 0.279 µs | 1.10 µs |

The first two agree with the rescaled plants. The working tree moved while these ran: pfd.sp changed before the ff_cold run, biasref took a share of rsil before the ss_hot run, and outbuf.sp changed during the ff_hot_low run. biasref's change moved the pump currents at ss_hot, ff_hot_low and tt at 125 °C (attempt 3), so those three rows are not figures of the resistor alone.

With the pump as in revision 9af37f7 the low end misses as soon as the high end is met: 2.68/1.31 is wider than 2.6/1.3, and no single R holds both crossings. 12.0 kΩ would suit the sign-off runs, where 12.5 kΩ misses at ff_cold run at 125 °C, but it trades the listed miss at ff_hot_low for one at ff_cold_wcs. circuits/lpf.sp was left at 12.5 kΩ.

## Attempt 3: a pump current that follows the oscillator's gain

The bandwidth follows Icp·Kvco·R. The pump's current comes from biasref and, in revision 9af37f7, does not follow Kvco, which alone moves about 1.8:1 over the runs. Three pump currents were tried on the fitted plants by scaling icp_up and icp_dn, before any circuit (rescaled; the pump at tt stays 24.0 µA, filter as built):

| run | vdd/R of rppd | I0 of vcobias | 30% from I0, 70% as built |
|---|---|---|---|
| tt | 1.76 to 1.92 MHz | 1.76 to 1.92 MHz | 1.76 to 1.92 MHz |
| ss_hot | 2.02 to 2.34 MHz | 1.48 to 1.71 MHz | 1.96 to 2.27 MHz |
| ff_cold | 1.40 to 1.55 MHz | 1.85 to 2.05 MHz | 1.50 to 1.67 MHz |
| tt at 125 °C | 2.06 to 2.33 MHz | 1.71 to 1.94 MHz | 2.11 to 2.39 MHz |
| ff_cold at 125 °C | 2.10 to 2.35 MHz | 1.92 to 2.15 MHz | 2.23 to 2.50 MHz |
| ff_hot_low | 2.07 to 2.40 MHz | 1.65 to 1.92 MHz | 2.11 to 2.45 MHz |
| ff_cold_wcs | **1.27** to 1.41 MHz | 2.04 to 2.27 MHz | 1.53 to 1.70 MHz |
| jitter at tt, ss_hot, ff_cold | 9.14, 10.74, 8.70 ps | 9.14, **12.54**, 7.32 ps | 9.14, 10.90, 8.31 ps |
| pump current over the runs | 20.2 to 28.3 µA | 14.5 to 38.1 µA | 19.6 to 30.6 µA |

I0 is the replica's current at each run's conditions, from operating points of the vcobias schematic at vctrl = 0.60 V: 31.4 µA at tt, 19.1 µA at ss_hot, 49.9 µA at ff_cold and ff_cold_wcs, 25.3 and 32.8 µA for tt and ff_cold at 125 °C, 25.6 µA at ff_hot_low and 28.8 µA at ss_cold.

A pump that follows vdd/R fails at ff_cold_wcs, where the wcs resistor lowers the pump just where Kvco is lowest. A pump that follows I0 alone overshoots: Kvco moves less than I0 (1.8:1 against 2.6:1), so ss_hot becomes the low end and its jitter passes 12 ps. With 30% from I0 every run lies inside the window, 1.50 to 2.50 MHz with at least 63.2°; the calculated level 6 at ss_cold (ss, −40 °C, 1.14 V, wcs) is 1.44 MHz; relock stays at or under 0.299 µs and level change at or under 1.80 µs. Jitter rises 0.5 ps at ss_hot (10.41 to 10.90 ps) and reaches 11.99 ps at ff_hot_low (11.47 ps as built), both within 12 ps.

biasref as it stands in the working tree, with rsil in its resistor, moves the pump the same way, though less. The cp_pulse bench with it gives pulse currents (up, dn) of 24.04 and 23.90 µA at tt, 20.51 and 20.60 µA at ss_hot, 29.07 and 28.83 µA at ff_cold, 24.92 and 24.94 µA at tt and 30.01 and 29.91 µA at ff_cold at 125 °C, 26.54 and 27.08 µA at ff_hot_low and 25.00 and 24.78 µA at ff_cold_wcs, against 24.06 and 23.91, 21.69 and 21.75, 27.49 and 27.26, 26.20 and 26.14, 31.27 and 30.98, 27.57 and 28.02, and 23.91 and 23.70 µA in the fitted plants. Those currents in the fitted plants (rescaled):

| R | tt | ss_hot | ff_cold | tt at 125 °C | ff_cold at 125 °C | ff_hot_low | ff_cold_wcs |
|---|---|---|---|---|---|---|---|
| 12.5 kΩ | 1.76 to 1.92 | 2.05 to 2.38 | 1.43 to 1.58 | 2.18 to 2.47 | 2.28 to 2.55 | 2.23 to 2.59 | 1.36 to 1.51 MHz |
| 12.2 kΩ | 1.72 to 1.87 | 2.01 to 2.32 | 1.40 to 1.55 | 2.13 to 2.42 | 2.23 to 2.50 | 2.18 to 2.53 | 1.33 to 1.48 MHz |

The phase margin stays at or above 62.8°, and the jitter at tt, ss_hot and ff_cold is 9.14, 10.66 and 8.58 ps at 12.5 kΩ and 9.23, 10.74 and 8.69 ps at 12.2 kΩ. With that biasref the built filter reaches 2.59 MHz at ff_hot_low, inside the window by 0.01 MHz, and 12.2 kΩ centres both ends.

## Analysis

With the pump and filter of revision 9af37f7, the model's bandwidth over the sign-off runs and the two crossings spans 1.31 to 2.68 MHz, 2.05:1, while the plan's window is 2:1. A change of R, or of a pump current that does not follow the oscillator, scales every run alike, so it moves the miss from one end to the other, as the table of attempt 2 shows. Meeting 2.6 MHz at ff_hot_low and 1.3 MHz at ff_cold_wcs together needs a pump current that falls where Kvco is high, hot and slow. biasref's rsil share in the working tree does part of that and, with R at 12.2 kΩ, holds every run listed here in the rescaled plants; those figures stand until the model bench is run with both at every corner, at 125 °C and at the crossings. The fuller mend takes the pump's current partly from the bias's replica: in cp.sp, a copy of vcobias's replica loop (XMAR, XMFR, XMKR and XMOR with their sink reference, about 31 µA in its output branch at tt) feeding 30% of the pump's reference mirror beside 70% of biasref's 10 µA, in multi-finger devices, then cp_current, cp_pulse and the model bench at every corner and crossing. That was not built here.

## The redesigned converter and filter

With vcobias redesigned, the ring re-centred and the filter at 7.5 kΩ, 60 pF and 0.7 pF, the model bench at ff_hot_low (`signoff sim` at each corner on the working design before its sign-off run: the ring and vcobias from their merged extraction, the other blocks on their schematics, the crossing added as a corner) holds the plan's bandwidth and phase margin at every level there (doc/runs.md, section 'Redesigned converter and re-centred ring'). The crossing is met.
