The duty_cycle row holds clk_out to 45 to 55% at 300 and 600 MHz. Before the change below, the sign-off run of revision 9af37f7 gave 52.50 to 54.11% over 20 mismatch samples at tt, ss_hot and ff_cold, and the crossing run of doc/runs.md gave 55.16% at ss, −40 °C, 1.14 V with wcs passives (ss_cold), without mismatch.

Every run here simulated the extracted ring and vcobias with outbuf and biasref on their schematics. The crossings ran from a scratch configuration with the seven corners of doc/runs.md (tt, ss_hot, ff_cold, ss_cold, ff_hot_low, ss_hot_bcs, ff_cold_wcs), one plain run each, through `signoff sim` of benches/duty.sh. At ss_cold the bench's two-code law again chose a setting 8% off 300 MHz (band 12 at 0.581 V ran at 324 MHz), so there a copy of the bench took fixed settings, band 10 at 0.600 V (300.9 MHz) and band 31 at 0.645 V (593.8 MHz), taken from the vco crossing run's tuning table and trimmed by one duty run each. The same copy also wrote tap_out and outbuf's inner nodes.

## Where the skew comes from

Plain runs with outbuf unchanged, duty at 300 and 600 MHz:

| | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|
| clk_out | 53.13, 53.25% | 53.10, 52.83% | 53.23, 53.41% | **54.98**, 54.60% | 52.15, 52.26% | 53.17, 52.86% | 53.15, 53.41% |
| tap_out at vdd/2 | 53.18, 52.95% | 52.91, 52.47% | 53.38, 53.37% | 53.62, 53.01% | 52.69, 52.78% | 52.94, 52.49% | 53.36, 53.35% |

The ring's tap carries most of the skew, 52.5 to 53.6%, and outbuf adds +1.4 to +1.6 points at ss_cold and −0.5 at ff_hot_low. Read at 0.6·vdd instead of vdd/2, tap_out gives 48.4 to 50.5% at every corner, 3.1 to 4.3 points per 0.1·vdd, and the same at both frequencies, because the tap's edges scale with the period. So the mend is a higher threshold in the first tap inverter, the one stage that sees the tap's slow edges. A fixed delay later in the chain would take twice the points at 600 MHz as at 300 MHz. At ss_cold the inner nodes showed the first inverter adding +0.7 to +0.9 points (against −0.1 to 0 at tt and −0.6 at ff_hot_low), so a stronger PMOS there also speeds the edge that was late.

A DC sweep of the first inverter alone (no ring) gave a switching point of 0.502 to 0.509·vdd with the kit's ratio (2.24/1.48 µm). With 3.1/0.6 µm it gave 0.555·vdd at tt and 0.583 at ff_hot_low, but only 0.529 at ss_cold, where both devices sit near threshold at 1.14 V. In the ring runs below, the extra speed of tap_n's rise makes up most of that shortfall.

## Attempt 1: first inverter skewed towards its PMOS

XMAP and XMAN were resized with the same total gate width as sg13g2_inv_2 (3.70 to 3.76 µm), so the ring tap keeps the load that the ring's dummy loads and the restart bench's inv_2 stand for. The rest of outbuf, and the driver's 16/6 µm into its load, were not touched. Four ratios ran, each a plain run:

| XMAP / XMAN | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|
| 2.8 / 0.9 µm (NMOS in two fingers, one in the rest) | 51.28, 50.96% | | | 53.17, 52.43% | 49.66, 49.46% | | |
| 3.0 / 0.72 µm | 50.77, 50.16% | | | 52.86, 51.72% | 48.88, 48.54% | | |
| 3.1 / 0.66 µm | 50.36, 49.69% | 49.90, 48.77% | 50.49, 50.13% | 52.57, 51.21% | 48.27, 47.94% | 49.84, 48.75% | 50.43, 50.22% |
| 3.1 / 0.6 µm | 50.29, 49.29% | | | 51.92, 50.80% | 47.96, 47.48% | | |

3.1/0.66 µm (p/n 4.7) leaves the most margin on both sides, 47.94 to 52.57% over all seven, and is now in circuits/outbuf.sp. tap_out itself moved by less than 0.05 points at every corner run, so the tap's load is about what it was.

Runs with circuits/outbuf.sp as changed:

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| `signoff sim signoff/rintile.toml duty --corner C -j 1`, 20 mismatch samples, row figure | 49.07 to 50.92% | 48.09 to 49.45% | 49.61 to 51.28% |
| of it at 300 MHz | 49.61 to 50.92% | 49.29 to 50.33% | 49.80 to 51.28% |
| of it at 600 MHz | 49.07 to 50.27% | 48.09 to 49.45% | 49.61 to 50.73% |
| ngspice CPU, wall time | 652 s, 661 s | 589 s, 598 s | 785 s, 794 s |

| crossing, plain run, scratch configuration | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|
| duty at 300 and 600 MHz | 52.38, 51.21% (fixed settings) | 48.36, 47.94% | 49.94, 48.75% | 50.51, 50.19% |

These crossing runs had biasref with its rsil share (doc/attempts/crossing_biasref.md). The 20-sample runs had biasref as before. Its vmid is the same either way, and the crossing figures differ from the trial runs of the same sizes above by 0.2 points at most. At one frequency the 20 samples now spread over 1.0 to 1.5 points. Before, the row figure spread over 0.9 to 1.2 points at a corner; its spread at one frequency was not recorded, and the 0.66 µm NMOS, the likely cause of any widening, was not run alone. The crossings carry no mismatch. The worst of them, ss_cold at 52.38%, is 2.6 points inside the limit, about twice the widest 20-sample spread at one frequency.

Ring stop and outbuf alone, at tt through the scratch configuration (extracted ring and vcobias, ideal 0.6 V vmid as the bench has it):

| bench | outbuf before | outbuf as changed |
|---|---|---|
| ring_stop: narrowest clk_out pulse over 40 stops (300, 600 MHz) | 737 ps (1471, 737 ps), 317 s wall | 795.2 ps (1572, 795.2 ps), 341 s wall, 335 s CPU |
| outbuf_duty: duty at 600 and 300 MHz, power | 49.94, 49.87%, 200.27 µW | 47.19, 48.59%, 200.13 µW |

All 20 stops at each frequency showed on clk_out in both runs, and the narrowest pulse is a full one that widened by 58 ps, since the duty cycle moved towards 50%. The outbuf_duty bench drives its tap from a kit inverter set for 50% at tt, so it now reads the first inverter's skew on its own (45.86 and 47.91% at ss_cold); its figure is no longer the output's duty cycle, which the duty bench gives with the ring.

## Outcome

Adopted: XMAP 3.1 µm and XMAN 0.66 µm in circuits/outbuf.sp. The duty cycle is 48.09 to 51.28% over the 20 samples at tt, ss_hot and ff_cold, and 47.94 to 52.38% at the four crossings without mismatch, against 45 to 55%. The driver and its load are as before. ring_stop ran at tt only, and the loop, model and restart benches, which also hold outbuf or its load, were not rerun.
