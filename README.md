# rintile

rintile is a per-tile clock generator for a many-core accelerator on IHP SG13G2 at 1.2 V. It is an integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 6 to 12, so a tile runs at 300 to 600 MHz in 50 MHz steps. The oscillator is a five-stage current-starved ring with switched band legs. Its starving currents come from the reciprocal-current bias of the linear current-starved delay element (Jovanović and Stojčev, Linear Current Starved Delay Element, section III), which makes the period, rather than the frequency, a straight line in the control voltage within each band. Supply is 1.14 to 1.26 V and temperature −40 to 125 °C.

The analog blocks are hand-written SPICE subcircuits on the kit's devices and standard cells. A SystemVerilog controller in the reference domain calibrates the bands at start-up, moves the tile between levels, parks it in standby and gates the output clock. An event-driven C++17 model of the loop, built around the Verilated controller and fitted to the blocks at each corner, carries the rows that the transistors can't reach in a run: jitter, relock and level change. The ring and its bias are drawn in Magic, and every bench that holds them simulates their extracted netlist. The controller goes through the kit's stock OpenROAD flow as a sign-off bench, timed at the slow and fast corners.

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
| refbuf | circuits/refbuf.sp | Schmitt input and a tapered inverter chain, ref_in to ref_clk, and a Schmitt copy with one inverter giving retime_clk, 137 to 266 ps ahead of ref_clk, for the restart retime flip-flops |
| biasref | circuits/biasref.sp | beta-multiplier reference on rppd and rsil with start-up; 10 µA sunk from the pump, vmid = vdd/2 from an rppd divider |
| pfd | circuits/pfd.sp | tri-state detector of two kit flip-flops with a delayed reset, held in reset while cp_en is low; the reference and the feedback each pass a copy of one launch flip-flop, so up and dn start with equal delays; a lock-window flip-flop sets late |
| cp | circuits/cp.sp | pump of 25 µA whose sources always run, cp_en steering both branches to a unity-gain hold buffer while open, and a preset switch to vmid |
| lpf | circuits/lpf.sp | 7.5 kΩ of rppd in series with 60 pF of cap_cmim, and 0.7 pF across |
| vcobias | circuits/vcobias.sp | follower, degenerated V-to-I converter on rppd, square-law loads driving an output stage of at least 580 µA a branch, every device in fingers of at most 10 µm; the converter's current comes from a replica of the output stage, and the ring's bias diodes are made of 32 of its own leg units |
| ring | circuits/ring.sp | five current-starved stages, each with 7 fixed and 31 switched half-unit legs (band[4:0]) and an off dummy at each row's end, the PMOS legs' group nets switched by transmission gates; one stage subcircuit placed four times beside the NAND stage; ring_en retimed by a kit flip-flop on retime_clk and passed to the NAND stage only while its output is high |
| vmon | circuits/vmon.sp | two comparators on vctrl with rppd-ladder thresholds at 0.40 and 0.583 of vdd (0.48 and 0.70 V at 1.2 V) and about 20 mV of hysteresis, vhi and vlo to the controller |
| divider | circuits/divider.sp | TSPC counter dividing by ndiv (6 to 12) on stage 3 of the ring, div_sync retimed by a kit flip-flop on retime_clk |
| outbuf | circuits/outbuf.sp | tap inverters (the first skewed to centre the duty cycle), clk_en retimed by two kit flip-flops on the gate's clock so it changes only while the gate's latch is shut, the kit's clock gate sg13g2_lgcp_1 and the output inverters |
| ctrl | rtl/rintile_ctrl.sv and the modules beside it | start-up sequencer, band search, lock detection, level table, band tracking on vhi and vlo, standby, level change, output gating and registers (doc/controller.md) |

circuits/rintile_analog.sp connects the analog blocks and carries the estimated wire loads between them.

## Results

Every figure below was printed by the CI run of revision 554228f, `signoff run signoff/rintile.toml` through `.ci/run` on a clean clone, one run per corner, or per mismatch sample where the row has samples (doc/runs.md, section 'CI run of revision 554228f'). Its circuits are those of revision 36b48bb: the ring's transmission-gate band switches, vcobias's 32-unit output stage and refbuf's later ref_clk, with the substrate tie column between vcobias's followers that 554228f adds to the layout. That column moves vcobias's extracted capacitances by at most 0.12 fF, and against the CI run of revision 9858230 only the transistor loop's rows and the settling run moved with it: lock, lock_frequency, model_phase_step and model_frequency_step (the last by up to 3.4 points, at ss_hot). The settling run now ends after 100 reference cycles rather than the 150 of earlier runs. doc/datasheet.md still holds the release run of revision 0eef26b, before vcobias was redesigned and the controller repaired. The View column says what the run simulated: the ring and vcobias come from Magic's extraction of their layout, the other blocks are schematics with kit junction areas and estimated wire loads, the settling run holds the ring, vcobias and divider behavioural, and the model's rows come from the loop model fitted at the corner. Every phase error is read at ref_clk and fb_clk, the detector's ports. The drawn block's own configuration, signoff/rintile_vco.toml, runs bands 0 and 31 alone on the ring and vcobias; in the same CI run it ended SIGNOFF PASS with range_low and range_high of 163.50 and 1089.37 MHz at tt, 116.38 and 814.15 MHz at ss_hot and 255.78 and 1536.46 MHz at ff_cold, rintile's figures. Corners are tt (1.2 V, 27 °C), ss_hot (1.14 V, 125 °C, wcs passives) and ff_cold (1.26 V, −40 °C, bcs passives).

| Row | Limit | tt | ss_hot | ff_cold | Bench | View |
|---|---|---|---|---|---|---|
| range_low: band 0, central 80% | at most 300 MHz | 163.5 MHz | 116.4 MHz | 255.8 MHz | vco | extracted ring and vcobias, other blocks schematic |
| range_high: band 31, central 80% | at least 600 MHz | 1089.4 MHz | 814.2 MHz | 1536.5 MHz | vco | extracted ring and vcobias, other blocks schematic |
| band_overlap | at least 10% | 79.8% | 87.5% | 61.3% | vco | extracted ring and vcobias, other blocks schematic |
| period_linearity, worst band | at most 3% | 1.378% | 1.713% | 1.421% | vco | extracted ring and vcobias, other blocks schematic |
| Kvco at 600 MHz (band, vctrl), no row | plan 480 to 680 MHz/V | 802 (16, 0.602 V) | 903 (27, 0.591 V) | 535 (8, 0.584 V) | vco | extracted ring and vcobias, other blocks schematic |
| supply pushing at 600 MHz, no row | none | 273 %/V | 279 %/V | 229 %/V | vco | extracted ring and vcobias, other blocks schematic |
| duty_cycle, 20 samples, near 300 and 600 MHz (within 4.2%) | 45 to 55% | 48.85 to 50.50% | 48.37 to 50.30% | 48.88 to 50.65% | duty | extracted ring and vcobias, other blocks schematic |
| static_phase_error at ref_clk and fb_clk, 20 samples | at most 300 ps | 10.9 to 91.2 ps | 2.1 to 114.0 ps | 2.9 to 59.3 ps | pfdcp | schematic pfd, cp and lpf, with Kvco and the vctrl of 600 MHz from its own extracted ring and vcobias runs |
| reference_spur (stretch) | at most −35 dBc | −74.4 dBc | −77.5 dBc | −77.4 dBc | pfdcp | as static_phase_error |
| jitter, 10 kHz to 25 MHz at 600 MHz (estimate) | at most 12 ps | 8.79 ps | 11.39 ps | 7.18 ps | model | model |
| jitter_stretch (estimate) | at most 9 ps | 8.79 ps, met | 11.39 ps, missed | 7.18 ps, met | model | model |
| relock after 20 µs of standby at 125 °C, worst level, with no flag and with a band move pending | at most 1 µs | 0.279 µs | 0.319 µs | 0.339 µs | model | model |
| level_change, worst adjacent step, with no flag and with a band move pending each way | at most 2 µs | 1.80 µs | 1.60 µs | 1.68 µs | model | model |
| loop_bandwidth and loop_bandwidth_high (project), least and greatest over the levels | 1.3 to 2.6 MHz | 1.880 to 2.003 MHz | 1.868 to 2.187 MHz | 1.580 to 1.709 MHz | plant | model, on the plant measured at the corner with a four-code band law |
| phase margin with the half-period delay and vcobias's pole, least level, no row | plan at least 60° | 58.6° | 53.1° | 60.5° | model | model |
| noise_gain_match (project), the noise bench's summed gain from vctrl against Kvco | at most 5% | 0.57% | 1.15% | 0.29% | model | extracted ring and vcobias with the noise bench's settled sensitivities |
| largest supply step, down or up, with no interruption of clk_out, both flags down and vhi up, no row | none | 60 mV (the largest run), 30 mV | 60 mV, 30 mV | 60 mV, 10 mV | model | model |
| lock, last 20 reference cycles of the settling run, at the ports | at most 300 ps | 52.9 ps | 62.0 ps | 32.0 ps | loop | ring, vcobias and divider behavioural, fitted at the corner; other blocks schematic |
| lock_settling (project), cycles at the end of the 100-cycle settling run within 50 ps of the mean of its last 20 | at least 10 | 51 | 51 | 51 | loop | as lock |
| lock_frequency, 20 reference cycles of the phase-step run before its step | at most 0.1% | 0.0166% | 0.0153% | 0.0084% | loop | extracted ring and vcobias, other blocks schematic |
| power at 600 MHz, same cycles | at most 14 mW at tt | 4.953 mW | 3.581 mW | 7.388 mW | loop | extracted ring and vcobias, other blocks schematic |
| model_phase_step | at most 20% | 5.79% | 7.97% | 4.85% | loop | extracted ring and vcobias, other blocks schematic, and the model |
| model_frequency_step | at most 20% | 12.92% | 9.59% | 15.84% | loop | extracted ring and vcobias, other blocks schematic, and the model |
| logic_bench and logic_cases (no corner) | 0 failures, at least 7 cases | 0 of 21 |  |  | logic | RTL and model |
| logic_reset (no corner) | 0 unknown outputs | 0 |  |  | reset | RTL |
| logic_setup_slack, logic_hold_slack (no corner; worst of slow and fast) | at least 0 | 2.732 ns, 0.089 ns |  |  | flow | routed controller |
| logic_derate, logic_routing (no corner) | at least 5%, 0 violations | 5.00%, 0 |  |  | flow | routed controller |
| lock_window_lead (project) | 0.7 to 1.6 ns | 1.097 ns | 1.544 ns | 0.799 ns | pfd_late | schematic |
| lock_window_lag (project) | 0.7 to 1.6 ns | 1.003 ns | 1.456 ns | 0.751 ns | pfd_late | schematic |
| pump_width_match (project), up and dn widths at zero phase error | at most 20 ps | 14.45 ps | 14.84 ps | 8.68 ps | pfd_late | schematic |
| pump_match (project) | at most 5% | 0.45% | 0.57% | 0.66% | cp_current | schematic |
| pump_first_pulse (project) | 95 to 105% | 99.02% | 98.92% | 99.18% | model (benches/cp_pulse.sh) | schematic |
| vmon_high, vmon_low, vmon_hysteresis (project) | 0.65 to 0.74 V, 0.44 to 0.53 V, 10 to 40 mV | 0.701 V, 0.480 V, 21.5 mV | 0.666 V, 0.456 V, 20.6 mV | 0.735 V, 0.504 V, 22.2 mV | vmon | schematic |
| restart_skew, restart_first_pulse (project) | ±400 ps, at most 1 ns | −124.2 ps, 0.609 ns | 220.1 ps, 0.834 ns | −220.0 ps, 0.572 ns | model (benches/restart.sh) | extracted ring and vcobias, other blocks schematic |
| gate_pulse (project), shortest clk_out pulse over 20 clk_en phases at 300 and 600 MHz | at least 45% | 49.13% | 48.69% | 49.33% | gate | extracted ring and vcobias, other blocks schematic |
| vcobias_headroom (project), least vds − vdsat over 0.44 to 0.74 V | at least 50 mV | 122.8 mV (XMD1) | 57.2 mV (XMKD) | 96.5 mV (XMD1) | vcobias | extracted vcobias with the ring as load |
| vcobias_i0_droop (project) | at most 2% | 1.061% | 0.907% | 1.152% | vcobias | extracted vcobias with the ring as load |
| vcobias_linearity (project, plan's 1/I law) | at most 1% | 2.036%, missed | 2.129%, missed | 2.200%, missed | vcobias | extracted vcobias with the ring as load |

The rows that the specification reads over the central 80% of the control range, range_low, range_high and period_linearity, are read over vctrl 0.44 to 0.74 V, and so are band_overlap, Kvco, the supply pushing and the project's pump_match and vcobias rows. The control range is 0.4025 to 0.7775 V, the span of the model's period lines, and its central 80% is the span over which vcobias's stack holds every device at least 50 mV out of triode at the three corners.

The jitter figures are estimates from the ring's impulse sensitivity function and the .noise of its devices, vcobias, vmid, the pump, the filter resistor and the edge paths (refbuf, the detector's launch flip-flops, the divider and outbuf), shaped by the loop with vcobias's pole and integrated from 10 kHz to 25 MHz. They are not a noise simulation of the oscillating loop. The bias source (vcobias with the band switches) gives most of each figure, led at every corner by the NMOS output diode XMND, with the I0 diode XMBD, the PMOS output diode XMPD, XMNM and the output units XMO next. The model prints the five largest devices and each source at each corner (doc/runs.md, section 'Settled noise gains, transmission-gate switches and a larger output stage'), and the plot below shows the sources.

The loop bench measures the blocks at its corner, fits the model, and runs two transistor loops side by side from the presets that the fit gives (band and vctrl for 600 MHz, N = 12), with every phase error read at ref_clk and fb_clk, the detector's ports. The phase-step run starts in lock and takes a 2.5 ns step at 0.5 µs, and the frequency-step run a 0.5% reference step at 0.2 µs; each is followed for 0.5 µs and compared with the model. The lock rows take the specification's two-run form. The settling run, beside them, holds the ring, vcobias and divider behavioural, fitted by the bench's own block runs, and refbuf, pfd, cp, lpf, biasref and vmon on transistors; it starts from the presets 2.5 ns off and runs 100 reference cycles, and gives the lock error over its last 20 cycles and the row lock_settling (cycles under 50 ps at its end). The model bench runs the restart bench's script over levels 0 to 6 and the pump-pulse bench's script at each corner, and prints the restart and pump_first_pulse rows from them. At 125 °C, where it serves relock_125 alone, it runs the block fits, vcobias's pole and the relock runs, and leaves out the noise and edge runs and the model's jitter, level-change and supply-step runs. The phase-step run's last 20 reference cycles before its step give the output frequency, the power (the IP's supply, not the clock-root load), the edge count and, after the step, the sign of the correction. doc/runs.md holds the runs made outside the sign-off run and the wall times, and the plots below were made by the commands of `make plots-from-run` from the tt runs of the CI run of revision 36b48bb.

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Phase step at tt, transistors and model](doc/plots/lock_tt.png)

![Phase noise by source at tt, an estimate](doc/plots/phase_noise_tt.png)

## Layout

The ring and vcobias are drawn by layout/ring.tcl and layout/vcobias.tcl, Magic scripts that place the kit's device generators and standard cells and wire them by explicit coordinates (`make layout` writes the GDS to build/layout). signoff/rintile_vco.toml signs them off as a drawn block: zero DRC errors in the kit's KLayout deck, an LVS match, and its vco bench on the extracted ring and bias.

| Cell | Size | Area |
|---|---|---|
| ring | 189.6 × 42.2 µm | 7999 µm² |
| vcobias | 126.6 × 155.2 µm | 19 650 µm² |

The five ring stages sit in one row, the NAND stage first and then stages 5, 2, 4 and 3, so that every hop spans at most two stage pitches. Each output has its own metal4 track, stretched to the length of the longest hop, and carries 35 to 44 fF of extracted wire. Each stage's legs are one row of 39 fingers on shared diffusion, the first an off dummy beside the fixed legs. The band switches sit at the west end, where vbp and vbn enter from vcobias, with the NMOS halves of the p-group transmission gates in a column of their own west of them, and the group gate buses run the row in metal3, gp above and gn below, beside the 1 µm bias lines. In vcobias the matched and ratioed devices sit side by side in one orientation: the sinks, loads and NMOS leg-unit diodes along the vss rail (XMNM in a second row over XMND), the followers, with a substrate tie column between their two halves, and the converter pair (each half in its own n-well) in the middle, the output units, their replica and the PMOS leg-unit diode in one row, and the I0 sources in an eight-row PMOS block under the vdd rail with two rows of well ties for latch-up. vbp and vbn leave its east edge beside their decoupling capacitors.

`make extracted` runs Magic's extraction (capacitance only) through the sign-off command and merges parallel fingers and legs into single instances with m (scripts/merge_parallel.py), which keeps every capacitance and cuts the ring from 818 transistor instances to 209 and vcobias from 598 to 20. The signoff run checks this netlist against the schematic. `make layout-plots` draws the pictures below with KLayout.

![Ring layout](doc/plots/layout_ring.png)

![vcobias layout](doc/plots/layout_vcobias.png)

The controller goes through the kit's stock OpenROAD flow by flow/run.sh (`make flow`, one thread, about 23 minutes), which is also the sign-off's flow bench, run there on two threads. It repairs and times the design at the slow and fast Liberty corners with a 5% derate early and late and prints the worst of both. In the CI run of revision d49bb20 the routed controller holds 5410 standard cells, 464 of them flip-flops, and 29 679 fill cells in a core of 424.32 × 423.36 µm (179 640 µm²) and a die of 460 µm square; its timing and routing rows are in the table above. The rescale's thresholds, the levels' leg counts and the steering count are most of the growth over the 2892 cells of revision f89a341, before the controller's repairs. The picture below is of that run's routed layout.

![Routed controller](doc/plots/layout_ctrl.png)

## Tools

The project needs these on the machine:
- `signoff`, the sign-off command. It runs every bench at the corners of signoff/rintile.limits.toml and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list signoff/pending.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2).
- Magic for the layout and its extraction, and KLayout's Python module for the layout pictures.
- cmake and g++ for the measurement tool and the model, Verilator for the model and the logic bench, and Icarus Verilog for the reset test. `make deps` installs them from the distribution where they are missing.

## Use

On a fresh machine, two commands do all the set-up.

```
make lock     # builds the tools and runs the closed transistor loop at tt (the main job)
make check    # builds, runs the unit tests, then `signoff run` on each configuration in signoff/
```

`make layout` draws the ring and vcobias, and `make extracted` extracts them for the benches. `make fingers` checks that no MOSFET finger in the circuits or the two extractions is wider than 10 µm, and `make ties` that every part of every diffusion in the two drawn blocks lies within 20 µm of a tie of its own well, the kit's LU.a and LU.b read part by part (both part of `make check`), and `make ring-stop` runs the ring-stop bench on the extracted ring and vcobias at the three corners, outside CI. `make vco` runs the oscillator bench at tt, and `make loop-behavioural` the loop bench's settling run at tt (ring, vcobias and divider behavioural) with the block runs that fit it. `make plant` remakes model/plant_tt.txt, the logic bench's plant, from the model bench at tt. `make loop-steps` prints the transistor loop's time steps at ss_hot. `make plots` remakes the PNG files in doc/plots/ from fresh runs (with matplotlib in a local virtual environment), and `make plots-from-run` from the tt runs of a whole sign-off run. `make flow` runs the controller's OpenROAD flow and draws the routed layout. `make power-blocks` repeats the loop's phase-step run, which starts in lock, with each block's supply metered (POWER_CORNER=tt by default), and `python3 scripts/datasheet.py --revision REV` writes the datasheet's tables from the last sign-off run's reports and those power runs. `.ci/run` runs `make check` and prints signoff/pending.

## Status

Signed off: the drawn ring and vcobias. `signoff run signoff/rintile_vco.toml` ends SIGNOFF PASS in CI (DRC, LVS, extraction, range_low and range_high at every corner on the extracted netlist, and both layout faults caught; in the CI run of revision 36b48bb its range bench, then niced, was stopped at its time-out at two corners, and it has passed unniced since), and `--release` at revision e0e9a97 also ended SIGNOFF PASS (doc/runs.md).

Not signed off: rintile as a whole. `signoff run signoff/rintile.toml` ends SIGNOFF OPEN in CI and would end SIGNOFF FAIL with `--release`, because signoff/pending still holds open items. Every row of the specification passes at every corner and the three faults are caught. The one failed item in the run is the project row vcobias_linearity, and the stretch goal jitter_stretch, which gates nothing, is missed at ss_hot. signoff/pending, which CI prints, gives each open item with its best figure, and the rows of the plan and the specification among them have three recorded attempts in doc/attempts/. The open items are:
- vcobias's own 1/I law against the plan's 1%, while the ring's period linearity row is met;
- the jitter stretch goal at ss_hot, and the plan's 60° of phase margin, both missed once vcobias's pole is in the loop gain;
- vcobias's power against the plan's 2.5 mW, since its output stage carries the current that the jitter row needs at ss_hot;
- Kvco's spread and the supply pushing against the plan;
- the detector's reset overlap against the plan's 0.4 to 0.6 ns;
- the crossings outside the sign-off corners, recorded on the design before the band switches' transmission gates and the larger output stage, where several benches have not yet run and the range at ss, −40 °C, 1.14 V has not yet been measured on the present ring;
- two gaps in the output gate: the gate bench's sweep is too coarse to land in the clock gate's latch window, and the two retime flip-flops have no reset;
- CI's time: on the present design the whole run took 56.4 to 131 minutes here: 103.8 for revision 9858230, after the cuts that followed CI's machine stopping the run of revision 44eea62 at 120 minutes, and 56.4 for revision 554228f on the same decks at about half their CPU; the host's speed varies up to twice from run to run, the plan asks for 60 minutes with every command under half its time-out (met in the run of 554228f, missed by the loop, model and flow in that of 9858230), the aim is 30 minutes on a slower machine, and the loop bench stayed over its CPU budget in both runs;
- the model bench's block runs, some of which read the ring before it settles, and the vco bench's staircase, read before the ring and its bias settle;
- the band group nets at cold, whose transmission gates have not yet been run at ss, −40 °C, 1.14 V;
- pump steering after a band move up, which needs a new control of the pump (the row is met without it);
- the datasheet, which still holds the release run of revision 0eef26b.

More notes: doc/controller.md (the controller), model/README.md (the model and the logic bench), doc/design_review.rst (the reviews of the plan and what covers each case), doc/failures.md (design failures met, with cause and fix) and doc/runs.md (runs made outside the sign-off run, the crossings among them).
