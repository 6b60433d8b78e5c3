# rintile

rintile is a per-tile clock generator for a many-core accelerator on IHP SG13G2 at 1.2 V. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 6 to 12, so a tile runs at 300 to 600 MHz in 50 MHz steps. The oscillator is a five-stage current-starved ring with switched band legs. Its starving currents come from the reciprocal-current bias of the linear current-starved delay element (Jovanović and Stojčev, Linear Current Starved Delay Element, section III), which makes the period, rather than the frequency, a straight line in the control voltage within each band. Supply is 1.14 to 1.26 V and temperature −40 to 125 °C.

The analog blocks are hand-written SPICE subcircuits on the kit's devices and standard cells. A SystemVerilog controller in the reference domain calibrates the bands at start-up, moves the tile between levels, parks it in standby and gates the output clock. An event-driven C++17 model of the loop, built around the Verilated controller and fitted to the blocks at each corner, carries the rows that the transistors can't reach in a run: jitter, relock and level change. The ring's layout and the controller's OpenROAD flow are not built yet (see Status).

## Block diagram

```
 ref_in ─► refbuf ─► ref_clk ─┬────────────────────────────────────► ctrl (rtl/, ref_clk)
                              ▼                                       │ band[4:0] ndiv[3:0] ring_en
                             pfd ─ up/dn ─► cp ─► vctrl ─┬─ lpf        │ div_sync cp_en preset clk_en
                              ▲  └─ late ─────────────────────────────► ▼
                              │                          ├─► vcobias ─ vbp/vbn ─► ring ─► outbuf ─► clk_out
                              │                          └─► vmon ─ vhi/vlo ─► ctrl
                           fb_clk ◄──── divider (TSPC, ÷N) ◄──────────────────────────┘
 biasref ─► ibias to cp, vmid to the preset switch and to vcobias
```

| Block | File | Function |
|---|---|---|
| refbuf | circuits/refbuf.sp | Schmitt input and a tapered inverter chain, ref_in to ref_clk |
| biasref | circuits/biasref.sp | beta-multiplier reference on rppd with start-up; 10 µA sunk from the pump, vmid = vdd/2 from an rppd divider |
| pfd | circuits/pfd.sp | tri-state detector of two kit flip-flops with a delayed reset, held in reset while cp_en is low; the reference passes a matching kit flip-flop; a lock-window flip-flop sets late |
| cp | circuits/cp.sp | pump of 25 µA whose sources always run, cp_en steering both branches to a unity-gain hold buffer while open, and a preset switch to vmid |
| lpf | circuits/lpf.sp | 12.5 kΩ of rppd in series with 40 pF of cap_cmim, and 0.9 pF across |
| vcobias | circuits/vcobias.sp | follower, degenerated V-to-I converter on rppd, square-law loads and a folded output stage of at least 250 µA; the converter's current comes from a replica of the output stage |
| ring | circuits/ring.sp | five current-starved stages, each with 8 fixed and 31 switched half-unit legs (band[4:0]); one stage subcircuit placed four times beside the NAND stage; ring_en retimed by a kit flip-flop and passed to the NAND stage only while its output is high |
| vmon | circuits/vmon.sp | two comparators on vctrl with rppd-ladder thresholds near 0.40 and 0.80 V and about 20 mV of hysteresis, vhi and vlo to the controller |
| divider | circuits/divider.sp | TSPC counter dividing by ndiv (6 to 12) on stage 3 of the ring, div_sync retimed by a kit flip-flop |
| outbuf | circuits/outbuf.sp | tap buffer, the kit's clock gate sg13g2_lgcp_1 and the output inverters |
| ctrl | rtl/rintile_ctrl.sv and the modules beside it | start-up sequencer, band search, lock detection, level table, band tracking on vhi and vlo, standby, level change, output gating and registers (doc/controller.md) |

circuits/rintile_analog.sp connects the analog blocks and carries the estimated wire loads between them.

@RESULTS@

## Tools

The project needs these on the machine:
- `signoff`, the sign-off command. It runs every bench at the corners of signoff/rintile.limits.toml and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list signoff/pending.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2).
- cmake and g++ for the measurement tool and the model, Verilator for the model and the logic bench, and Icarus Verilog for the reset test. `make deps` installs them from the distribution where they are missing.

## Use

On a fresh machine, two commands do all the set-up.

```
make lock     # builds the tools and runs the closed transistor loop at tt (the main job)
make check    # builds, runs the unit tests, then `signoff run` on each configuration in signoff/
```

`make vco` runs the oscillator bench at tt and `make loop-behavioural` the behavioural loop. `make plant` remakes model/plant_tt.txt, the logic bench's plant, from the model bench at tt. `make loop-steps` prints the transistor loop's time steps at ss_hot. `make plots` remakes the PNG files in doc/plots/ from fresh runs (with matplotlib in a local virtual environment). `.ci/run` runs `make check` and prints signoff/pending.

@STATUS@
