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

RESULTS_TABLE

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

STATUS_TEXT
