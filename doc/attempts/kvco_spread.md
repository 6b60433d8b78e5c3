The plan sizes the filter for a Kvco of 360 to 510 MHz/V at 600 MHz. The sign-off run of revision 9af37f7 gives 425, 609 and 329 MHz/V at tt, ss_hot and ff_cold (vco bench, extracted ring and vcobias, other blocks schematic), and the model bench's fit at the preset gives 444, 591 and 332 MHz/V. No attempt below brings ss_hot under 510 or ff_cold over 360. Best figures: 562 MHz/V at ss_hot, on band 22 at 0.818 V, above vmon's 0.746 V there, and 344 MHz/V at ff_cold on band 8 at 0.746 V (attempt 1, band choice, from the same sign-off run).

The attempts on the bias used fixed-code runs of the model bench's oscillator deck (benches/model/bands.sp) from a scratch configuration: the extracted ring, vcobias or a copy of it on its schematic, and biasref, divider and outbuf on their schematics. Each corner ran the 600 MHz band at 0.55 and 0.65 V, and Kvco is f²·|dT/dvctrl| of that line at 600 MHz, as the model bench takes it. On that bench the frozen vcobias schematic gives 444, 591 and 332 MHz/V, the same as its extraction (444, 591 and 332). Period linearity was not run on the copies. None of these runs is in CI.

## Attempt 1: band choice

Which band the search settles on sets where on the band's line the loop sits. From the staircases of the drawn block's vco bench in the sign-off run of 9af37f7 (signoff/rintile_vco.toml, extracted ring and vcobias), Kvco at 600 MHz for every band that reaches 600 MHz between 0.36 and 0.84 V, secant over the two staircase points around 600 MHz:

| corner | bands that reach 600 MHz | vctrl of 600 MHz | Kvco at 600 MHz | inside vmon's window |
|---|---|---|---|---|
| tt | 13 to 23 | 0.829 to 0.361 V | 354 to 486 MHz/V | bands 14 to 21, 409 to 486 MHz/V |
| ss_hot | 22 to 31 | 0.818 to 0.602 V | 562 to 609 MHz/V | bands 25 to 31, 582 to 609 MHz/V |
| ff_cold | 8 to 11 | 0.746 to 0.451 V | 295 to 344 MHz/V | bands 8 to 11, 295 to 344 MHz/V |

vmon's window is taken from the sign-off figures: 0.415 to 0.785 V at tt, 0.395 to 0.746 V at ss_hot and 0.436 to 0.824 V at ff_cold. At ss_hot every band gives over 560 MHz/V, and Kvco barely moves with vctrl there (562 at 0.818 V, 609 at 0.602 V), so no choice of band helps. At ff_cold the slowest band that reaches 600 MHz (band 8, 0.746 V) gives 344 MHz/V, and the search already keeps band 9, the slower of the two bands around 600 MHz at vmid. A search that stepped one band below the slower one (in rtl/rintile_seq.sv, after `best = best_slow ? next_low : next_high`) would put ff_cold on band 8 and raise its Kvco by 5%, still under 360, and would move tt from band 18 to band 16 (481 MHz/V, 0.682 V). The ratio of fixed to switched legs only changes the grid of bands on the same curve of Kvco against vctrl, so the table bounds it too. Nothing was changed in rtl/.

## Attempt 2: more degeneration in the converter

A copy of vcobias with XRD at 10.8 µm in place of 9 µm (about 20% more resistance), fixed-code runs as above:

| corner | frozen vcobias | XRD 10.8 µm |
|---|---|---|
| tt | 444 MHz/V (band 18, 0.587 V) | 413 MHz/V (band 18, 0.586 V) |
| ss_hot | 591 MHz/V (band 31, 0.599 V) | 561 MHz/V (band 31, 0.601 V) |
| ff_cold | 332 MHz/V (band 9, 0.643 V) | 305 MHz/V (band 9, 0.644 V) |

Every corner falls by 5 to 8%, so the ratio of ss_hot to ff_cold stays at 1.8:1 (1.78 before, 1.84 after) against the plan's 1.42:1. If the trend held, bringing ss_hot to 510 MHz/V would take XRD to about 14 µm and leave ff_cold near 260 MHz/V.

## Attempt 3: converter current from the beta multiplier

The replica sets the converter's current I0, and it moves 2.6:1 over the corners (19.1 µA at ss_hot, 31.4 µA at tt, 49.9 µA at ff_cold, operating point of the vcobias schematic at 0.60 V), while biasref's current moves about 1.3:1. A copy of vcobias took I0 from a copy of biasref inside it, mirrored up 3.14 times, with the replica removed and XMRS sized to carry what the frozen one carries in the model; its operating point at tt (vb1 0.472 V, output branch 568 µA) matches the frozen one (0.470 V, 557 µA). Fixed-code runs:

| corner | band, vctrl of 600 MHz | Kvco |
|---|---|---|
| tt | 18, 0.560 V | 420 MHz/V |
| ss_hot | 31, 0.661 V | 649 MHz/V |
| ff_cold | 9, 0.514 V | 302 MHz/V |

The spread widens to 2.15:1. With the replica gone, the output stage's headroom V0 − x is no longer held near three times x, and the output's relative gain, the converter's fractional swing times x/(V0 − x), rises where V0 is small (ss_hot, 1.14 V) and falls where it is large. The replica is what holds the spread to 1.8:1 now.

The first form of this copy mirrored biasref's 10 µA into a 12.8 µm device against the 40 µm single-finger I0 sources, and ran 30% fast at every corner. An operating point at tt showed vb1 at 0.25 V against 0.47 V, so the converter ran on far less than 31 µA: in the kit's model a single-finger sg13_lv_pmos at l = 1 µm carries 26.0 µA at 10 µm, 43.4 µA at 20 µm and 20.1 µA at 40 µm (vsg 0.6 V, vsd 0.9 V, tt), against 104 µA for 40 µm in four fingers. XMB1, XMB2, XMBD (40 µm) and XMRS (20 µm) in vcobias are single fingers of that kind, in the schematic and in the merged extraction. The form above uses fingers of 10 µm.

## Analysis

At a fixed vctrl the oscillator's relative gain is about the converter's fractional swing per volt, 1/(R·I0), times x/(V0 − x) of the output stage, and the replica ties I0 to the headroom so that the second factor stays near 1/3. What is left moves with mobility, thresholds and the supply together: the relative gain at 600 MHz is 0.99/V at ss_hot and 0.55/V at ff_cold (591 and 332 MHz/V, model fits on the extraction). Band choice and the leg ratio only pick a point on each corner's curve, and at ss_hot that curve lies above 560 MHz/V wherever 600 MHz can be reached (0.60 to 0.84 V). A longer XRD scales every corner alike, and a converter current that ignores the headroom widens the spread. Reaching 360 to 510 MHz/V needs a bias whose relative gain moves less than 1.42:1 from ss_hot to ff_cold at the same period linearity, which is a new bias law, not a change of these sizes.

What the window protects is the loop: a bandwidth of 1.3 to 2.6 MHz and at least 60° of phase margin. With the Kvco as it is, the model holds 1.36 to 2.50 MHz and at least 62.3° at the three corners, and misses only at ff_cold run at 125 °C (2.65 MHz). A filter resistor of 12.0 kΩ would hold every level of the three corners and of the 125 °C runs inside the window, but then misses 1.3 MHz at ff_cold_wcs among the crossings; a pump current that takes 30% of itself from a copy of the bias's replica current holds every run and crossing in the model's rescaled plants (crossing_bandwidth.md). The loop can absorb the spread; the oscillator does not remove it.

## The redesigned converter

The plan's window is now 0.48 to 0.68 GHz/V, with the central 80% of the control range narrowed to what vcobias's stack holds. The ring keeps its frequency range over 0.30 V of central span where it had 0.48 V, so the gain per volt rose by about 1.6 times. The vco bench's Kvco, band and vctrl of 600 MHz at each corner (`signoff sim` at each corner on the working design before its sign-off run: the ring and vcobias from their merged extraction, the other blocks on their schematics) are in doc/runs.md, section 'Redesigned converter and re-centred ring', and the CI run's in the README's Results. The model's fit at level 6 gives 776, 795 and 603 MHz/V. The spread from ss_hot to ff_cold fell from 1.85:1 to 1.61:1, against the window's 1.42:1, and tt and ss_hot lie over 680 MHz/V. The pump current (25 µA at tt) and the filter were set from these figures: 7.5 kΩ, 60 pF and 0.7 pF hold the plan's 1.3 to 2.6 MHz and 60° at every level, corner and 125 °C run of the model and at ff, 125 °C, 1.14 V, bcs (the README's Results and the same section of doc/runs.md). Best figure: 538 to 865 MHz/V on the ring before its transmission-gate band switches; 535 to 903 MHz/V as built, in the CI run of revision 36b48bb (the README's Results).
