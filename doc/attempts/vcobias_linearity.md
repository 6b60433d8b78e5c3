The plan asks vcobias for 1/I linear in vctrl within 1% over the central 80% of the control range at every corner. benches/vcobias.sh measures it: a DC sweep of vctrl from 0.36 to 0.84 V in 5 mV steps, vmid from the copy of biasref's divider that the drawn block's vco bench uses, and the ring, stopped at band 16, on vbp and vbn as their load. Copies of the two output diodes, with their drains held at their own nets, carry the currents of the two output branches, and a copy of one stage's fixed legs on each bias net, drains at vdd/2, gives the starving current of a stage. The figure inverse_error_pct is the larger distance of 1/I of the two branches from its least-squares line over 0.36 to 0.84 V, in % of the span of 1/I there, the measure of period_linearity. The sweep takes 1 to 3 s of ngspice CPU.

No attempt below meets 1% at every corner. Best figure: 2.18% at the worst corner, with XRD at 10 µm (attempt 1).

## Frozen vcobias

`signoff sim` of a scratch configuration holding the bench and a row vcobias_linearity, at each corner, extracted vcobias and ring (build/merged), and with `--schematic`:

| corner | branch on vbn | branch on vbp | inverse_error_pct | at the seven vco steps | legs n, p (drains at vdd/2) | vcobias power at 0.60 V |
|---|---|---|---|---|---|---|
| tt | 471 to 684 µA, 1.201% | 476 to 671 µA, 1.446% | 1.446% | 1.001% | 1.433%, 1.184% | 1.737 mW |
| ss_hot | 275 to 463 µA, 2.033% | 280 to 452 µA, 1.679% | 2.033% | 1.456% | 3.608%, 2.066% | 1.034 mW |
| ff_cold | 765 to 987 µA, 2.089% | 776 to 981 µA, 2.252% | 2.252% | 1.709% | 1.418%, 2.053% | 2.804 mW |

The schematic gives the same figures within 0.001 points, since a DC sweep does not see the extracted capacitance. Taken at the vco bench's seven steps alone, the fit misses the peaks between them and reads 1.00 to 1.71% (inverse_error_steps_pct), close to the earlier schematic figures of 1.13 to 1.78% and the same as the 1.46% at ss_hot in doc/runs.md; the 5 mV sweep reads 1.45 to 2.25%. The legs' own law adds to the branches' at ss_hot (3.61% on the NMOS legs), where the 0.26 µm legs run near threshold at 125 °C; the ring's period_linearity there is 2.953% on the extracted ring (drawn block's vco bench).

## Attempt 1: converter degeneration (XRD)

Copies of circuits/vcobias.sp with XRD at 8 and 10 µm in place of 9 µm, schematic vcobias with the extracted ring as load, same bench:

| XRD | tt | ss_hot | ff_cold |
|---|---|---|---|
| 8 µm | 1.500% | 2.383% | 2.346% |
| 9 µm (frozen) | 1.446% | 2.034% | 2.252% |
| 10 µm | 1.411% | 1.691% | 2.177% |

A longer XRD cuts the converter's swing and with it the curvature at every corner, most at ss_hot, but ff_cold moves by 0.08 points only. A longer XRD also lowers Kvco at every corner (5 to 8% at 10.8 µm, doc/attempts/kvco_spread.md, attempt 2).

## Attempt 2: replica centring (XMOR)

The replica's PMOS sets where on the square law the converter sits (x near V0/4). Copies with XMOR at 1.5, 2.1 and 2.4 µm in place of 1.8 µm:

| XMOR | tt | ss_hot | ff_cold |
|---|---|---|---|
| 1.5 µm | 1.623% | 2.251% | 2.323% |
| 1.8 µm (frozen) | 1.446% | 2.034% | 2.252% |
| 2.1 µm | 1.437% | 1.770% | 2.314% |
| 2.4 µm | 1.551% | 1.497% | 2.475% |

ss_hot and ff_cold move in opposite directions: a wider replica helps ss_hot (1.50% at 2.4 µm) and hurts ff_cold (2.48%). Of the four widths the frozen one gives the lowest worst corner.

## Attempt 3: the jitter and power variants

The copies of doc/attempts/jitter_stretch.md and doc/attempts/vcobias_power.md, which keep vbp and vbn near the frozen levels, move the figure by 0.08 points at most (tt, ss_hot, ff_cold): output devices at 2 µm 1.433, 2.068 and 2.266%; 5/3 of the output current 1.448, 2.034 and 2.252%; 10 output units 1.445, 2.035 and 2.251%; the converter and its references at three times the current 1.521, 2.069 and 2.285%, at twice 1.497, 2.058 and 2.274%. The output stage's size does not enter the law, only its unit's ratio to the replica, and the converter's scale moves it little.

## The converter's wide PMOS in fingers

XMBD, XMB1 and XMB2 are single 40 µm fingers, a width at which the kit's model gives less current than at 20 µm (doc/attempts/vcobias_power.md, attempt 3). With them in four fingers and XMRS in two, the bench gave 1.550, 1.189 and 1.825% at tt, ss_hot and ff_cold on the schematic copy, and the vco bench at tt 0.299% period linearity on the extracted ring. That is the best worst corner seen (1.825%), still over 1%, and it needs vcobias redrawn.

## Analysis

The reciprocal law is most linear where the converter's x sits near a quarter of the output headroom V0, and the replica holds that ratio only partly: V0 follows the supply and the thresholds while x follows mobility (review case R8 in doc/design_review.rst), so the curvature moves in opposite directions at ss_hot and ff_cold. Every size tried trades one of them against the other, and the best worst corner is 2.18% (XRD at 10 µm), against 1%. The ring's period_linearity row (3%) is met on the extracted ring with the frozen sizes. Meeting 1% at every corner needs a law whose operating point x/V0 holds over process, temperature and supply, for example a converter current set from the output stage's headroom directly rather than from a replica of one output unit, or a second-order correction of the square-law load; either is a new circuit, and the drawn vcobias, which LVS holds to circuits/vcobias.sp, would have to be redrawn and extracted again. None of the runs above is in CI.

## Attempt 4: the redesigned stack

The converter was redesigned for the span that its stack holds (0.44 to 0.74 V), with I0 sources at 3 µm that move I0 by at most 1.2% across it, so the droop that bowed 1/I at ss_hot is gone. The bench now sweeps 0.44 to 0.74 V (`signoff sim` at each corner on the working design before its sign-off run: the ring and vcobias from their merged extraction, the other blocks on their schematics):

| corner | inverse_error_pct | at the seven vco steps | I0 droop |
|---|---|---|---|
| tt | 2.033% | 1.517% | 1.061% |
| ss_hot | 2.131% | 1.562% | 0.907% |
| ff_cold | 2.197% | 1.740% | 1.152% |

At the crossings the same bench gives 3.094% at ss, −40 °C, 1.14 V, wcs, 1.594% at ff_hot_low, 2.423% at ss_hot_bcs and 1.738% at ff_cold_wcs. The ring's period_linearity now lies inside 2.5% at the three corners and 3% at ss_hot_bcs (the README's Results; doc/runs.md, section 'Redesigned converter and re-centred ring'), where it was 2.953% and 3.425% before. So the droop set the ring's bow, but not vcobias's own law, which stays near 2% because x/V0 still moves over the corners as the analysis above says. Best figure: 2.18% at the worst corner (attempt 1), and 2.197% as built.
