The plan holds biasref's ibias within ±25% of 10 µA at every corner. The crossing run of doc/runs.md gave 7.443 µA (−25.6%) at ss, −40 °C, 1.14 V with wcs passives (ss_cold). A change was to be kept only if ibias and vmid at tt moved by less than 1%, so that the loop's fitted figures still stand.

Every figure here comes from benches/biasref.sh on the biasref schematic with the pump's input and the preset path as load, run through `signoff sim` from a scratch configuration with the seven corners of doc/runs.md (tt, ss_hot, ff_cold and the crossings ss_cold, ff_hot_low, ss_hot_bcs, ff_cold_wcs), or from an operating-point copy of the same deck and load for the trims. The bench also checks that the operating point is unique over a supply sweep, and measures the start-up from supply ramps of 1 and 10 µs.

Before the change (bench, circuits/biasref.sp as in revision 9af37f7):

| | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|
| ibias | 10.027 µA | 9.031 µA | 11.486 µA | **7.443 µA (−25.6%)** | 11.762 µA | 9.954 µA | 9.891 µA |
| vmid | 0.600 V | 0.570 V | 0.630 V | 0.570 V | 0.570 V | 0.570 V | 0.630 V |
| start-up | 0.69 µs | 0.74 µs | 0.64 µs | 0.78 µs | 0.64 µs | 0.75 µs | 0.64 µs |

From ss_cold to ss_hot (same process, supply and passives) the current rises by 21%, so the reference still has a net positive temperature coefficient after XMR's compensation. The mend found earlier, XR1 at 21.8 µm, raised every corner alike and took tt to 10.22 µA (+1.9%), outside the 1% allowed. Cutting the rise with temperature instead lifts the cold end and lowers the hot end about a pivot near 27 °C, which leaves tt in place. The operating-point trims showed that ff_cold (1.26 V, −40 °C, bcs) then becomes the high end, so the rise may only be cut part way.

## Attempt 1: a share of rsil in the source resistance

Change: part of XR1's rppd (+170 ppm/K) replaced by rsil (+3100 ppm/K) in series, XR1 shortened to hold tt. XMR, the mirrors, the start-up and the divider are unchanged. Operating-point trims, ibias in % of 10 µA:

| rsil (w 0.5 µm, resistance from the kit's 7 Ω/sq) | XR1 | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|---|
| 73 µm, about 1.0 kΩ | 18.6 µm | +0.3% | −12.3% | +18.2% | −23.9% | +15.4% | −2.2% | +1.3% |
| 110 µm, about 1.5 kΩ | 16.59 µm | +0.5% | −13.4% | +20.3% | −22.9% | +14.4% | −2.9% | +2.7% |
| 146 µm, about 2.0 kΩ | 14.68 µm | +0.6% | −14.5% | +22.1% | −22.0% | +13.5% | −3.6% | +4.0% |
| 180 µm, about 2.5 kΩ | 12.87 µm | +0.6% | −15.5% | +24.0% | −21.2% | +12.5% | −4.3% | +5.2% |
| 146 µm | 14.8 µm (kept) | +0.2% | −14.7% | +21.7% | −22.3% | +13.2% | −3.9% | +3.5% |

About 2 kΩ balances the two ends. With XR1 at 14.8 µm, the bench gave:

| | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|
| ibias | 10.021 µA | 8.528 µA | 12.165 µA | 7.766 µA | 11.316 µA | 9.612 µA | 10.353 µA |
| in % of 10 µA | +0.2% | −14.7% | +21.7% | −22.3% | +13.2% | −3.9% | +3.5% |
| vmid | 0.600 V | 0.570 V | 0.630 V | 0.570 V | 0.570 V | 0.570 V | 0.630 V |
| start-up | 0.69 µs | 0.73 µs | 0.65 µs | 0.78 µs | 0.63 µs | 0.74 µs | 0.64 µs |
| power | 87.33 µW | 69.91 µW | 109.44 µW | 70.91 µW | 87.08 µW | 83.31 µW | 91.09 µW |

At tt, ibias moved from 10.027 to 10.021 µA (−0.06%), vmid stayed at 0.600 V, and the supply sweep found one operating point at every corner. The 14 bench runs (before and after) and the trims took about a minute of CPU in all. A second and third attempt were not needed.

## Outcome

Adopted in circuits/biasref.sp: XRS, rsil w = 0.5 µm, l = 146 µm, between XMR and XR1, and XR1 at 14.8 µm. ibias stays within −22.3 to +21.7% of 10 µA at the three corners and the four crossings. The pump's current follows ibias, which is 5.6% lower than before at ss_hot, 5.9% higher at ff_cold and 3.8% lower at ff_hot_low. `signoff sim signoff/rintile.toml cp_current` with the new biasref gave up and dn currents of 24.98 and 24.99 µA at tt, 21.20 and 21.23 µA at ss_hot and 30.51 and 30.57 µA at ff_cold, and pump_match of 1.29, 1.73 and 1.48% (1.29, 1.78 and 1.53% in the sign-off run of 9af37f7). The other rows that depend on the pump current at ss_hot and ff_cold (static phase error, the model's bandwidth, margin and jitter, the loop) and the calculated bandwidth at the crossings were not rerun with it.
