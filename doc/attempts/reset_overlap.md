The plan asks for a detector reset overlap of 0.4 to 0.6 ns. The detector of revision b3ada8f gave 0.329 ns at ff_cold (pfd_late's reset_pulse_ns, `signoff sim signoff/rintile.toml pfd_late --corner ff_cold`, schematic), 0.449 ns at tt and 0.632 ns at ss_hot. The overlap can't simply be stretched, because at ss_hot the first up or dn pulse after a restart is already 0.893 ns against the 1 ns of restart_first_pulse, and 0.63 ns of that is the overlap. So each 10 ps added at ff_cold may cost at most 15 ps at ss_hot. The lock window has to follow the overlap too, since its clock is the overlap plus 1 ns.

Runs used below, all on schematics unless noted:
- delay run: the zero-offset delay deck of benches/pfd_late.sh (its first two reference cycles) alone, on a scratch copy of the detector, about 11 s of CPU. On the unchanged detector it gives 0.449, 0.632 and 0.329 ns, the same as pfd_late.
- pfd_late: `signoff sim` of the pfd_late bench, which gives the overlap and both lock windows.
- restart: benches/restart.sh through `signoff sim`, one deck at a time, from a scratch configuration that differs from signoff/rintile.toml only in the detector's file. It holds the extracted ring and vcobias, and the other blocks as schematics. The unchanged detector gives 0.893 ns at ss_hot, with level 0 the widest and level 1 next (0.855 ns). The attempts were run at levels 0 and 1 alone.

Each attempt adds the same delay to the lock-window chain that it adds to the reset.

## Attempt 1: more kit gates in the reset

| reset buffer | overlap tt, ss_hot, ff_cold (delay run) | restart_first_pulse at ss_hot |
|---|---|---|
| buf_1 (before) | 0.449, 0.632, 0.329 ns | 0.893 ns |
| two buf_1 | 0.503, 0.709, 0.368 ns | not run |
| dlygate4sd1_1 | 0.516, 0.727, 0.375 ns | not run |
| three buf_1 | 0.559, 0.787, 0.408 ns | 1.075 ns, missed |

Gate delay spreads about 1.9:1 from ff_cold to ss_hot, so reaching 0.4 ns at ff_cold adds 0.155 ns of overlap and 0.182 ns of first pulse at ss_hot.

## Attempt 2: rppd and cap_cmim

| form | overlap tt, ss_hot, ff_cold (delay run) |
|---|---|
| RC in place of the buffer, onto the flip-flops' reset pins: rppd 0.5/19 µm, cmim 3 × 3 µm | 0.735, 1.000, 0.563 ns |
| same, rppd 0.5/6 µm, cmim 2 × 2 µm | –, 0.744, 0.389 ns |
| same, rppd 0.5/10 µm, cmim 2 × 2 µm | –, 0.779, 0.418 ns |
| RC ahead of the buffer: rppd 0.5/19 µm, cmim 3 × 3 µm | 0.677, 0.940, 0.501 ns |
| rppd alone into the buffer's gate, 0.5/60 µm | –, 0.871, 0.499 ns |
| same, 0.5/28 µm | 0.526, 0.725, 0.393 ns |
| same, 0.5/31 µm | 0.536, 0.737, 0.402 ns |

The RC onto the reset pins spread 1.6:1 or more, close to a gate, because its slow edge meets the flip-flops' own thresholds. With cmim on the a21oi's output, the a21oi's drive set the edge, and the spread was 1.8:1. rppd alone into the buffer's gate works best: its load is the gate's own capacitance, which does not follow the cap corner, and rppd spreads about 1.26:1 (±10% sheet, +170 ppm/K). At 0.5/31 µm the restart run gave 0.996 ns at ss_hot, so both bounds are met by 2 and 4 ps. The lock windows weren't run.

## Attempt 3: rhigh into the buffer's gate

rhigh has a ±25% sheet corner, but it falls 0.23%/K, so its bcs value at −40 °C and its wcs value at 125 °C lie only 1.14:1 apart. That leans against the gates' 1.9:1. rhigh is new to the IP, and its kit model gives 5% sheet mismatch against 1.5% for rppd.

| rhigh | overlap tt, ss_hot, ff_cold (delay run) | other runs |
|---|---|---|
| 0.5/15 µm | –, 0.810, 0.482 ns | |
| 0.5/8 µm | 0.536, 0.720, 0.404 ns | |
| 0.5/8.5 µm, copy ahead of Xlw1 | 0.543, 0.726, 0.410 ns | restart 0.985 ns at ss_hot; pfd_late at ff_cold 0.799, 0.751 ns |

At 0.5/8.5 µm (about 23 kΩ) the overlap gained 0.081 ns at ff_cold and 0.094 ns at ss_hot. The trial detector held this resistor ahead of the reset buffer. In the lock-window chain, its copy and an and2 make any rise through the resistor and fall at once. That carries the resistor's delay into the sampling clock and leaves the lines of the chain as they were, so the short-lock-window fault patch still applies (checked with `patch`).

Figures of the trial detector:

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| reset overlap | 0.543 ns | 0.726 ns | 0.410 ns | pfd_late |
| lock_window_lead | 1.107 ns | 1.479 ns | 0.799 ns | pfd_late |
| lock_window_lag | 1.043 ns | 1.496 ns | 0.751 ns | pfd_late |
| restart_first_pulse | 0.781 ns | 0.985 ns | 0.629 ns | restart, every level |
| restart_skew | −145.8 ps | 149.6 ps | −185.9 ps | restart, every level |
| static_phase_error, plain and 2 samples | 43.6, 22.1 to 36.7 ps | 44.9, 13.4 to 38.0 ps | 27.0, 11.5 to 21.4 ps | pfdcp |
| reference_spur, plain | −72.8 dBc | −73.9 dBc | −76.2 dBc | pfdcp |
| pump_first_pulse | 98.89% | 98.90% | 98.86% | cp_pulse |
| pump_match | 1.29% | 1.78% | 1.53% | cp_current |

pfd_late ran through `signoff sim signoff/rintile.toml` with the trial detector in place of circuits/pfd.sp (209 to 249 s of wall time a corner), and restart one deck at a time as above (269 to 293 s a corner). pfdcp (with `--samples 2`), cp_pulse and cp_current ran from the scratch configuration, with circuits/biasref.sp as of revision b3ada8f. The cp benches do not hold the detector, so they only show that the pump is unchanged.

At ss_hot the overlap is over the plan's 0.6 ns, as it was before (0.632 ns). The remaining margins are thin: 10 ps over 0.4 ns at ff_cold, and 15 ps under 1 ns at ss_hot. At about 1.14 ps at ss_hot for each ps at ff_cold, moving the resistor only trades one margin for the other. The crossings, from the delay run alone, give 0.759 ns at ss_cold (0.603 before), 0.477 ns at ff_hot_low, 0.693 ns at ss_hot_bcs and 0.461 ns at ff_cold_wcs. The restart run at ss_cold (ss, −40 °C, 1.14 V, wcs) gave first pulses of 0.81 to 0.83 ns at levels 0, 1 and 3. At levels 2, 4, 5 and 6 the operating point stopped with "timestep too small" on ref_in, so that crossing has no full restart figure. The delay run of the short-lock-window fault's patched detector at tt puts its clock 0.69 ns nearer the pulse's end than the adopted one does. The lead window therefore still falls well under 0.7 ns, but the fault check itself was not run. The loop and model benches were not run with the new detector, and model/plant_tt.txt still holds the old 0.449 ns.

## Outcome

Not kept: circuits/pfd.sp stays as in revision b3ada8f, with 0.449, 0.632 and 0.329 ns at tt, ss_hot and ff_cold. The third attempt meets 0.4 ns at ff_cold by 10 ps, but it moves ss_hot further over the plan's 0.6 ns (0.726 ns) and leaves the restart_first_pulse row, which gates CI, 15 ps under its 1 ns at ss_hot, against 107 ps now; it would also need the loop and model benches and the logic bench's plant renewed.

The plan's window of 0.4 to 0.6 ns is 1.5:1 from its floor to its ceiling, and it must hold from ff_cold to ss_hot. Kit gates spread 1.9:1 over those corners (attempt 1), an RC of rppd and cap_cmim 1.6:1 or more at the flip-flops' pins, and rppd into the buffer's gate 1.83:1 (0.402 to 0.737 ns, attempt 2), and rhigh into a gate 1.77:1 (0.410 to 0.726 ns, attempt 3). No construction tried here reaches 1.5:1 at the detector's pins, and at ss_hot the restart row bounds the overlap from above before the plan's ceiling does. A window that holds at every corner would need a reset delay that tracks the flip-flops' own reset time rather than a fixed delay, such as a reset taken from the flip-flops' outputs once both have cleared, which is a new detector, not a trim. Best figure: 0.410 ns at ff_cold in the third attempt, which was not kept. The detector as built, with its matched feedback launch, gives 0.346 ns at ff_cold (doc/runs.md, section 'Matched detector, re-centred restart, clock-gate retime and settling run'), and 0.329 ns before that launch.

