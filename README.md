# rintile

rintile is a per-tile clock generator for a many-core accelerator on IHP SG13G2 at 1.2 V. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 6 to 12, so a tile runs at 300 to 600 MHz in 50 MHz steps. The oscillator is a five-stage current-starved ring with switched band legs. Its starving currents come from the reciprocal-current bias of the linear current-starved delay element (Jovanović and Stojčev, Linear Current Starved Delay Element, section III), which makes the period, rather than the frequency, a straight line in the control voltage within each band. Supply is 1.14 to 1.26 V and temperature −40 to 125 °C.

The analog blocks are hand-written SPICE subcircuits on the kit's devices and standard cells. A SystemVerilog controller for band calibration, levels, lock and standby, the loop model and the ring's layout are not built yet (see Status).

## Block diagram

```
 ref_in ─► refbuf ─► ref_clk ─┬──────────────────────────────────► controller (not built yet)
                              ▼                                      │ band[3:0] ndiv[3:0] ring_en
                             pfd ─ up/dn ─► cp ─► vctrl ─┬─ lpf       │ div_sync cp_en preset clk_en
                              ▲  └─ late ───────────────────────────► ▼
                              │                          └─► vcobias ─ vbp/vbn ─► ring ─► outbuf ─► clk_out
                           fb_clk ◄──── divider (TSPC, ÷N) ◄──────────────────────────┘
 biasref ─► ibias to cp, vmid to the preset switch and to vcobias
```

| Block | File | Function |
|---|---|---|
| refbuf | circuits/refbuf.sp | Schmitt input and a tapered inverter chain, ref_in to ref_clk |
| biasref | circuits/biasref.sp | beta-multiplier reference on rppd with start-up; 10 µA sunk from the pump, vmid = vdd/2 from an rppd divider |
| pfd | circuits/pfd.sp | tri-state detector of two kit flip-flops with a delayed reset, held in reset while cp_en is low; the reference passes a matching kit flip-flop; a lock-window flip-flop sets late |
| cp | circuits/cp.sp | source-switched pump of 25 µA with a unity-gain buffer for the idle branches, cp_en and a preset switch to vmid |
| lpf | circuits/lpf.sp | rppd in series with a cap_cmim C1, and C2 across |
| vcobias | circuits/vcobias.sp | follower, degenerated V-to-I converter on rppd, square-law loads and a folded output stage; the converter's current comes from a replica of the output stage |
| ring | circuits/ring.sp | five current-starved stages with 4 fixed and 15 switched unit legs (band[3:0]), ring_en retimed by a kit flip-flop and passed to the NAND stage only while its output is high |
| divider | circuits/divider.sp | TSPC counter dividing by ndiv (6 to 12), div_sync retimed by a kit flip-flop |
| outbuf | circuits/outbuf.sp | tap buffer, the kit's clock gate sg13g2_lgcp_1 and the output inverters |

circuits/rintile_analog.sp connects the blocks and carries the estimated wire loads between them.

## Results

Every figure below comes from the schematic (kit junction areas and estimated wire loads, no layout yet) and was printed by the sign-off run of `make check` on this revision, one run per corner. Corners are tt (1.2 V, 27 °C), ss_hot (1.14 V, 125 °C, wcs passives) and ff_cold (1.26 V, −40 °C, bcs passives).

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| lowest frequency of band 0, central 80% | at most 300 MHz | 178.3 MHz | 116.0 MHz | 260.4 MHz | vco |
| highest frequency of band 15, central 80% | at least 600 MHz | 1054 MHz | 787 MHz | 1415 MHz | vco |
| least overlap of adjacent bands | at least 10% | 59.8% | 80.3% | 24.2% | vco |
| period linearity, worst band | at most 3% | 1.12% | 2.25% | 0.96% | vco |
| Kvco at 600 MHz (band, vctrl) | none (plan 360 to 510 MHz/V) | 465 MHz/V (8, 0.61 V) | 625 MHz/V (14, 0.61 V) | 355 MHz/V (4, 0.67 V) | vco |
| lock, phase error over the last 20 reference cycles | at most 300 ps | 25.6 ps | 10.9 ps | 12.8 ps | loop |
| lock, frequency error over the same cycles | at most 0.1% | 0.0005% | 0.0002% | 0.0004% | loop |
| power at 600 MHz | at most 14 mW at tt | 2.80 mW | 2.05 mW | 3.97 mW | loop |
| lock window, reference leading (project row) | 0.7 to 1.6 ns | 1.057 ns | 1.479 ns | 0.799 ns | pfd_late |
| lock window, feedback leading (project row) | 0.7 to 1.6 ns | 1.043 ns | 1.496 ns | 0.751 ns | pfd_late |
| up and dn current match over 0.36 to 0.84 V (project row) | at most 5% | 1.58% | 1.82% | 1.91% | cp_current |

The loop bench starts from a preset band and vctrl that it finds with two short oscillator runs of its own, with the reference stepped by 2.5 ns, and runs 2.5 µs on every block's transistors (power counts the IP's supply, not the clock-root load). Duty cycle, static phase error, jitter, relock and level change are not measured yet; their benches and the model are listed in signoff/pending. doc/runs.md holds the runs made by hand outside CI, and the two plots below are made by `make plots` (scripts/plot_tuning.py and scripts/plot_lock.py) from the same benches.

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

## Tools

The project needs these on the machine:
- `signoff`, the sign-off command. It runs every bench at the corners of signoff/rintile.limits.toml and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list signoff/pending.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2).
- cmake and g++ for the measurement tool. `make deps` installs them from the distribution where they are missing.

## Use

On a fresh machine, two commands do all the set-up.

```
make lock     # builds the measurement tool and runs the closed transistor loop at tt (the main job)
make check    # builds, runs the unit tests, then `signoff run` on each configuration in signoff/
```

`make vco` runs the oscillator bench at tt, `make loop-behavioural` runs the behavioural loop, and `make plots` remakes the PNG files in doc/plots/ from fresh runs (with matplotlib in a local virtual environment). `.ci/run` runs `make check` and prints signoff/pending.

## Status

The first closed loop is built: every analog block is on transistors, and the loop locks at 600 MHz at tt in ngspice. `signoff run signoff/rintile.toml` ends SIGNOFF OPEN, which is not a sign-off. Everything that still fails is on the list signoff/pending, which CI prints, with its figure or its reason. The main open parts are these:
- the controller (its rules are in doc/controller.md), the loop model, the ring and vcobias layout, and the controller's OpenROAD flow are not built yet, nor the three planted faults that come with them;
- the duty-cycle and static-phase-error rows need their mismatch benches, and jitter, relock and level change need the model;
- the whole transistor loop command takes 28 to 34 minutes of CPU a corner, so the specification's two-run form is to replace it;
- the restart skew misses 0.4 ns at ff_cold and 300 MHz (doc/runs.md).

More notes: doc/design_review.rst (the review of the plan and what covers each case), doc/failures.md (design failures met, with cause and fix), doc/runs.md (runs made by hand outside CI) and doc/controller.md.
