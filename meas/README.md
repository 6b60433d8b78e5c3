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

For `least` a tie goes to the earliest row, then to the leftmost column. `spread` fails when the mean is zero or lost in the rounding of the sum.

For `phase` every rising edge of REF inside the window is paired with the nearest rising edge of FB. The FB edges are taken from the whole file, so a reference edge near the window boundary still finds its true neighbour. When the leading and the lagging FB edge are equally near, the lagging one is used.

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
