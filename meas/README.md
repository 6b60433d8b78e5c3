# rtmeas

rtmeas measures clock waveforms that ngspice writes with `wrdata`. The library (`table.hpp`, `measure.hpp`) reads the table and finds level crossings, and the `rtmeas` tool prints one figure per line for the benches. Only the C++17 standard library is used.

## Input

The decks must set `wr_singlescale` and `wr_vecnames` before `wrdata`, so the file holds one header line of names followed by rows of numbers. The first column is the scale (`time` for a transient). Fields are separated by spaces or tabs, and the padding and leading space that ngspice writes are accepted. Blank lines are skipped, and lines that start with `#` are skipped only above the header. Signal names are matched exactly as in the header (`v(fb_clk)`), and a case-insensitive match is tried when the exact one fails.

Every malformed input stops the tool with a message that names the file and, where there is one, the line. The reader rejects an empty file, a blank header, a header made of numbers (a file written without `wr_vecnames`), a header without rows, a row with the wrong number of fields and any field that is not a finite number. The time measurements also reject a scale that steps back, which happens when several sweeps share one file.

## Commands

| command | prints |
|---|---|
| `rtmeas freq FILE SIGNAL [--from T] [--to T] [--level V]` | `frequency_hz`, `period_s`, `cycles` |
| `rtmeas duty FILE SIGNAL [--from T] [--to T] [--level V]` | `duty_pct`, `cycles` |
| `rtmeas phase FILE REF FB [--from T] [--to T] [--level V]` | `worst_ps`, `mean_ps`, `edges` |
| `rtmeas linearity FILE X Y [--lo X0] [--hi X1]` | `error_pct`, `slope`, `intercept` |
| `rtmeas least FILE X [--lo X0] [--hi X1]` | `least`, `column`, `x` |
| `rtmeas spread FILE X Y [--lo X0] [--hi X1]` | `spread_pct`, `min`, `max`, `mean` |
| `rtmeas edges FILE SIGNAL [--fall] [--from T] [--to T] [--level V]` | one `edge t` line per crossing |
| `rtmeas pulses FILE SIGNAL [--from T] [--to T] [--level V]` | `narrowest_high_s`, `narrowest_low_s`, `pulses` |
| `rtmeas widths FILE FIRST SECOND [--from T] [--to T] [--level V]` | `first_width_s`, `second_width_s`, `difference_s`, `first_pulses`, `second_pulses` |
| `rtmeas spur FILE SIGNAL --freq F --gain K --from T --to T` | `amplitude`, `spur_dbc`, `segments` |
| `rtmeas response FILE REF FB VCTRL --ratio N [--from T] [--to T] [--level V]` | a CSV table `time_s,phase_error_ps,vctrl_v,frequency_hz`, one row per REF edge |
| `rtmeas settle FILE REF FB --limit T [--settled N] [--from T] [--to T] [--level V]` | `edges`, `worst_ps`, `settled_mean_ps` (with `--settled`), `last_over_s`, `cycles_under`, `count_error` |
| `rtmeas correction FILE REF FB VCTRL --slope S --from T --to T [--level V]` | `error_ps`, `vctrl_change_v`, `reduces` |

Each figure is printed as `name value` on stdout with ten significant digits. Option values can be written as `--from 200n` or `--from=2e-7`, and the SPICE scale suffixes f, p, n, u, m, k, meg, g and t are understood.

## Measurements

A crossing is found by linear interpolation between the two samples that bracket the level. A rising edge goes from below the level to above it. Samples that sit exactly on the level belong to neither side, so a waveform that only touches the level gives no edge and rising and falling edges always alternate. The default level is midway between the minimum and maximum of the signal over the samples inside the window. With `--level` the same level is used for every signal of the command.

| figure | definition |
|---|---|
| `period_s` | mean of the periods between successive rising edges inside [from, to] |
| `frequency_hz` | 1 / `period_s` |
| `duty_pct` | mean over every whole cycle (rising edge to next rising edge, both inside the window) of high time over period, in % |
| `worst_ps` | fb-minus-ref error of largest magnitude, sign kept |
| `mean_ps` | signed mean of the errors, positive when FB lags |
| `error_pct` | 100 × max \|Y − fit\| / (max Y − min Y) over rows with X0 ≤ X ≤ X1, where fit is the least-squares line of Y on X |
| `least`, `column`, `x` | least value over the rows with X0 ≤ X ≤ X1 and every column except X and the first (the scale), the name of its column and its X |
| `spread_pct` | 100 × (max Y − min Y) / \|mean Y\| over the rows with X0 ≤ X ≤ X1, at least two |
| `narrowest_high_s`, `narrowest_low_s` | narrowest high and low time between successive crossings, both inside the window |
| `pulses` | count of complete high and low pulses together |
| `first_width_s`, `second_width_s` | mean high time of each signal over its whole pulses inside the window; `difference_s` is first less second |
| `spur_dbc` | the tone of SIGNAL at F from the exact Fourier integral of its piecewise-linear samples over [from, to], as the sideband of an oscillator of gain K (Hz/V) at the target: 20 log10(K × amplitude / (2 F)) |
| `phase_error_ps` (response) | FB edge less REF edge for each REF edge, FB paired as in `phase`; `frequency_hz` is N over the FB period that ends at the paired edge, and `vctrl_v` is VCTRL at the REF edge |
| `last_over_s`, `cycles_under` | the last REF edge whose error exceeds the limit, and the REF edges since it; `count_error` is FB edges less REF edges in the window |
| `settled_mean_ps` | mean error over the last N REF edges of the window; with `--settled` the limit holds each error's distance from this mean instead of the error itself, and `worst_ps` stays the largest error |
| `reduces` | 1 when the change of VCTRL over the window moves the period (slope S in s/V) the way that shrinks the error at the window's first edge |

For `least` a tie goes to the earliest row, then to the leftmost column. `spread` fails when the mean is zero or lost in the rounding of the sum.

For `phase` every rising edge of REF inside the window is paired with the nearest rising edge of FB. The FB edges are taken from the whole file, so a reference edge near the window boundary still finds its true neighbour. When the leading and the lagging FB edge are equally near, the lagging one is used.

## Noise, band-law and tuning commands

These commands serve the noise, model and vco benches. They take plain numbers without scale suffixes, read the same tables (and, for the noise plots, the `wrdata all` layout of a `.noise` run, where a vector name may hold spaces), and fail with the same exit statuses.

| command | prints |
|---|---|
| `rtmeas sensitivity SIGNAL BASE STEPPED... --from T --to T --step V [--level V]` | `period_s`, `drift_pct`, `sensitivity_K` for each stepped run |
| `rtmeas kicks FILE SIGNAL --start T --period T --reference T --first T --count N` | a table `kick time_s` |
| `rtmeas isf KICKS PLUS MINUS SIGNAL... --period T --stop T --level V` | a table `kick phase advance_s spread_s` |
| `rtmeas points ISF FILE SIGNAL... --start T --period T` | a table `kick phase SIGNAL...` |
| `rtmeas average FILE SIGNAL --from T --to T` | `mean` |
| `rtmeas noise-fit FILE [COLUMN] [--lo F] [--hi F] [--scale S]` | `white`, `flicker`, `points` |
| `rtmeas device-noise FILE --kick K --cap C --keep PREFIX... [--lo F] [--hi F]` | `cap K C`, then `device K NAME WHITE FLICKER` lines |
| `rtmeas ring-noise ISF DEVICES --f0 F --charge Q --stages N --vdd V` | `a2`, `a3`, `gamma_rms`, `gamma_dc`, `q_max` |
| `rtmeas bias-noise NAMES FILE --top INSTANCE [--lo F] [--hi F] [--scale S]` | `device NAME A2 A3` lines, `devices`, `white_share_pct`, `flicker_share_pct` |
| `rtmeas phase-noise A2 A3 --offset F` | `l_dbc_hz` |
| `rtmeas edge-kicks FILE NODE... --from T --to T --count N --edge T --period T` | a table `kick node tau_s weight_s time_s edge_s` followed by every column of FILE at `tau_s` |
| `rtmeas edge-shifts KICKS FILE PLUS MINUS --charge Q --level V` | a table `kick node weight_s delay_s_per_c` |
| `rtmeas edge-noise SHIFTS DEVICES --rate F` | `white_s2hz`, `flicker_s2`, `kicks` |
| `rtmeas pole-fit FILE PHASE [--lo F] [--hi F]` | `pole_hz`, `worst_deg`, `points` |
| `rtmeas band-law POINTS --legs N --low V --high V --target HZ --bands N` | `a_low`, `c_low`, `a_high`, `c_high`, `band` |
| `rtmeas plant-bands POINTS --legs N --low V --high V --bands N --preset B --p0 S --p1 S` | `band.B.p0` and `band.B.p1` for every band |
| `rtmeas line V0 HZ0 V1 HZ1 --target HZ [--min V] [--max V]` | `p0`, `p1`, `vctrl`, `kvco_hz_per_v` |
| `rtmeas relative LOW HIGH --span S` | `per_unit` |
| `rtmeas filter-fit --g-low S --b-low S --f-low HZ --g-high S --b-high S --f-high HZ` | `r_ohm`, `c1_f`, `c2_f` |
| `rtmeas tuning STAIRCASE --floor MHZ --ceiling MHZ --target MHZ --centre V --lo V --hi V [--probe-band B]` | `f_low_mhz`, `f_high_mhz`, `overlap_pct`, `worst_linearity_pct`, `worst_band`, `kvco_mhz_per_v`, `band`, `vctrl`, `probe_mhz` |
| `rtmeas band-estimate STAIRCASE --legs N --first B --last B --band B` | one `period_ns` line for each voltage of the last band |

The band points hold the columns `band vctrl period_s`, and the staircase `band vctrl freq_mhz period_ns`.

| figure | definition |
|---|---|
| `sensitivity_K` | frequency of stepped run K less that of the base run, both over the window, over the step |
| `drift_pct` | frequency of the base run over the second half of the window less that over the first half, in % of its frequency over the whole window |
| kick times | one cycle of SIGNAL from `--start` is given a density that is half time and half \|slope\|, the kick phases sit at even steps of it, and each next kick takes the unused phase soonest after a quarter cycle |
| `advance_s` | change of the mean of (plus − minus)/2 over the edges of every signal, both directions, from the window before kick K to the one after it (half a period after the kick up to the next one, less 15 ps), with the sign that makes an earlier edge positive |
| `phase` | time of the kick after the last rising edge of the first signal, over the period |
| `white`, `flicker` | least squares of S = white + flicker/f on the positive points with lo ≤ f ≤ hi (0.1% margin), each weighted by 1/S; a term that comes out negative is dropped and the other refitted alone |
| `a2`, `a3` | ring frequency noise: each kick weighted by half its phase gaps to its neighbours, white noise summed in power, flicker amplitudes summed over the cycle before squaring, both times stages × f0² |
| `band` (band-law) | the band whose period on the mean of the two laws period = a/(legs + band) + c is nearest 1/target, held to 0 to bands − 1 |
| `kvco_hz_per_v` | −p1 × target², the gain of the line at the target |
| edge kicks | for each NODE in turn, `--count` kicks at the middles of equal steps of a density over [from, to] that is half time and half \|slope\| of that node; `weight_s` is the time between the steps on either side, and kick k goes `(k + 1) × period` after its place in FILE (`time_s`), where its edge is expected (`edge_s`) |
| `delay_s_per_c` | half the difference of the rising crossings of PLUS and MINUS nearest `edge_s`, over the charge; each must lie within half the least spacing of the expected edges |
| `white_s2hz`, `flicker_s2` | edge time noise `white + flicker/f`, single-sided: white is the sum of weight × delay² × device white noise over every kick, over the rate; flicker sums weight × delay × √(device flicker) over the kicks of each device at each node before it squares it, and adds the squares |
| `pole_hz` | fp of a single pole, from the least squares through the origin of tan(−phase) on f over the points from lo to hi (0.1 to 10 MHz by default), each a lag under 90 degrees; `worst_deg` is the largest distance of their phase from it, to a microdegree |
| `per_unit` | (HIGH − LOW) / mean / span |
| `r_ohm`, `c1_f`, `c2_f` | C1 + C2 from the susceptance at f_low, then 20 fixed-point steps at f_high that take the branch R + 1/(s C1) out of the admittance |
| `overlap_pct` | least of 100 × (high of band b − low of band b + 1) / narrower span over the adjacent bands that both reach into floor to ceiling |
| `band`, `vctrl` (tuning) | the crossing of the target, interpolated between steps, nearest the centre voltage; the lowest band wins a tie |

## Exit status

| status | meaning |
|---|---|
| 0 | figures printed |
| 2 | usage error or input error (missing file, unknown signal, malformed table) |
| 3 | too few edges, cycles, pulses or rows in the window to measure, or a mean of zero for `spread` |

Errors go to stderr as `rtmeas: FILE:LINE: message`, or `rtmeas: FILE: message` when no line applies. Nothing is printed on stdout when a command fails, and no default value is ever reported in place of a figure.

## Build and test

```
cmake -S meas -B build/meas -DCMAKE_BUILD_TYPE=Release
cmake --build build/meas -j4
ctest --test-dir build/meas --output-on-failure
```

The tool is placed in `build/bin` (cache variable `RTMEAS_BIN_DIR`). The tests in `../tests` are registered with ctest. The `library.*` tests call the library directly, and the `tool.*` tests run the tool through `run_tool.cmake`, which checks the exit status, the exact stdout and a fragment of stderr.

The waveforms in `tests/cases` are piecewise linear with every corner on a sample, so each crossing has an exact answer. `clock.txt`, `phase.txt` and `linearity.txt` are written by `make_cases.py`, and `least.txt` and `spread.txt` are small tables written by hand in the wrdata layout. In `linearity.txt` the deviations inside the fitted range are orthogonal to a straight line, so the fit and the error are known in closed form. `ngspice_rc.txt` was written by ngspice-45 from `ngspice -b ngspice_rc.cir`, and it checks that the reader accepts the exact wrdata layout. Its 50 % delay through the RC is 349.9 ps from the closed-form ramp response, and rtmeas reports 349.7 ps.

`make_bench_cases.py` writes the noise plots, band points, staircase, ring-noise and edge-noise tables of the noise, band-law and tuning tests. Each noise plot is built from known white and flicker terms, and the band points lie exactly on two laws. The edge waveforms cross their level on ramps with corners on samples, so each delay is exact, and the pole table is the phase of a single pole at 20 MHz.
