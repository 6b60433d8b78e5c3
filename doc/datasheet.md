# rintile datasheet

rintile is the clock generator of one tile of a many-core accelerator, on IHP SG13G2 at 1.2 V. It multiplies a 50 MHz reference by N = 6 to 12 in an integer-N charge-pump PLL, so the tile runs at one of seven levels from 300 to 600 MHz, 50 MHz apart. The oscillator is a five-stage current-starved ring with 32 bands of switched legs. Its starving currents come from a reciprocal-current bias (vcobias), which makes the period a straight line in the control voltage within each band. A controller on the reference clock calibrates the bands at start-up, moves the tile between levels, parks it in standby with its band and control voltage held, and gates the output so that only a locked clock leaves the IP.

Supply is 1.14 to 1.26 V and temperature −40 to 125 °C. The IP comes in two parts, which the tile connects to each other:

| Part | Files | Form |
|---|---|---|
| analog top rintile_analog | circuits/rintile_analog.sp and the block subcircuits in circuits/ | hand-written SPICE on the kit's devices and standard cells. The ring and vcobias are drawn (layout/ring.tcl and layout/vcobias.tcl, GDS written by `make layout`), the other blocks are not drawn yet. |
| controller rintile_ctrl | rtl/*.sv | SystemVerilog, synthesised with the kit's standard cells. flow/run.sh takes it through the kit's stock OpenROAD flow. |

## Block diagram

```
             ┌ rintile_analog ─────────────────────────────────────────────────────────────┐
  ref_in ───►│ refbuf ─► ref_clk ───► pfd ─ up/dn ─► cp ─► vctrl ─┬─► vcobias ─ vbp/vbn ─┐ │
             │                         ▲ └─ late                  ├─► lpf                │ │
             │                         │                          └─► vmon ─ vhi/vlo     │ │
             │                         fb_clk ◄─ divider (÷N) ◄─ tap_div ◄─ ring ◄───────┘ │
             │ biasref ─► ibias to cp, vmid to cp and vcobias       tap_out │              │
             │                           clk_en ─► outbuf ◄─────────────────┘              │
             │                                       └─────────────────────────────────────┼──► clk_out
             └─────────────────────────────┬──────────────────────────▲────────────────────┘
               ref_clk, fb_clk, late, vhi, vlo                  band[4:0], ndiv[3:0], ring_en,
                                           │                    div_sync, cp_en, preset, clk_en
             ┌ rintile_ctrl ───────────────▼──────────────────────────┴────────────────────┐
  rst_n ────►│ sequencer, band search, lock detector, level table, band tracking,          ├──► lock, ready, cal_err
  level_req ►│ standby, level change, output gating and registers, all on ref_clk          ├──► reg_rdata[7:0]
standby_req ►│                                                                             │
  reg_* ────►│                                                                             │
             └─────────────────────────────────────────────────────────────────────────────┘
```

| Block | Function |
|---|---|
| refbuf | Schmitt input and tapered inverters, ref_in to ref_clk |
| biasref | beta-multiplier reference, 10 µA to the pump, and vmid = vdd/2 |
| pfd | tri-state phase-frequency detector of kit flip-flops, held in reset while cp_en is low, with a lock-window flip-flop that sets late |
| cp | 25 µA charge pump with a hold buffer and a preset switch to vmid |
| lpf | 7.5 kΩ of rppd in series with 60 pF of cap_cmim, and 0.7 pF across |
| vcobias | reciprocal-current bias, vctrl to vbp and vbn |
| ring | five current-starved stages, 7 fixed and 31 switched half-unit legs each (band[4:0]), stopped and started by ring_en |
| vmon | two comparators on vctrl, vhi above 0.583 of vdd and vlo below 0.40 of vdd (0.70 and 0.48 V at 1.2 V), with about 20 mV of hysteresis |
| divider | TSPC counter dividing the ring by ndiv (6 to 12), started by div_sync |
| outbuf | tap inverters, the kit's clock gate sg13g2_lgcp_1 and the output driver |
| rintile_ctrl | controller (doc/controller.md) |

## Ports

These are the ports a tile connects.

| Port | Part | Direction | Function |
|---|---|---|---|
| vdd, vss | both | supply | 1.14 to 1.26 V and ground |
| ref_in | analog | in | 50 MHz reference. The benches drive it through 1 kΩ with 0.5 ns edges. |
| clk_out | analog | out | 300 to 600 MHz to the tile's clock root, low while gated. The benches load it with 100 fF of wire and one sg13g2_buf_16. |
| rst_n | controller | in | reset, active low and asynchronous, released through two flip-flops on ref_clk |
| level_req[2:0] | controller | in | requested level, 0 to 6. Level 7 is ignored. |
| standby_req | controller | in | standby request, high to park |
| reg_addr[3:0], reg_wdata[7:0], reg_we | controller | in | register write, taken on the rising edge of ref_clk (refbuf's output inside the IP) |
| reg_rdata[7:0] | controller | out | register read, combinational from reg_addr |
| lock | controller | out | the loop is locked at the level in force |
| ready | controller | out | calibration has ended |
| cal_err | controller | out | a level was marked invalid in calibration or a later search |

level_req and standby_req must come from a clock that runs in standby (the reference or an always-on clock), because a requester on clk_out stops with the request still high. Both are synchronised on ref_clk, so they may change at any phase.

The nets between the two parts stay inside the IP:

| Net | From | To | Function |
|---|---|---|---|
| ref_clk | refbuf | controller, pfd, ring and divider retime flip-flops | buffered reference, the controller's clock |
| fb_clk | divider | controller, pfd | divided ring clock |
| late | pfd | controller | phase error beyond the lock window, 0.75 to 1.50 ns over the corners (lock_window rows), asynchronous |
| vhi, vlo | vmon | controller | vctrl near the top or the bottom of its range, asynchronous |
| band[4:0] | controller | ring | band code, 7 + band half-unit legs a stage |
| ndiv[3:0] | controller | divider | divide ratio 6 to 12, binary |
| ring_en, div_sync | controller | ring, divider | run enable, retimed beside the ring on the next rising edge of ref_clk |
| cp_en | controller | pfd, cp | pump closed and detector out of reset, from a falling-edge flip-flop |
| preset | controller | cp | vctrl switched to vmid |
| clk_en | controller | outbuf | enable of the output clock gate |
| vctrl | cp, lpf | vcobias, vmon | control voltage, brought out of rintile_analog for the benches. Leave it unconnected, since any load or leakage on it moves the held voltage in standby. |

## Levels

Level L runs with N = 6 + L, and clk_out in lock is exactly N times the reference. The band of each level is found by the calibration.

<!-- levels table: written by scripts/datasheet.py -->

The table gives the band nearest each level at vmid, the loop bandwidth and the phase margin with the half-period sampling delay, as the model bench printed them in the sign-off run of revision 0eef26b (spec/model/CORNER/command.log; model fitted at each corner to benches on the extracted ring and vcobias, other blocks schematic).

| Level | N (ndiv) | clk_out | Band at tt, ss_hot, ff_cold | Bandwidth at tt, ss_hot, ff_cold | Phase margin at tt, ss_hot, ff_cold |
|---|---|---|---|---|---|
| 0 | 6 | 300 MHz | 4, 10, 0 | 1.92, 2.38, 1.58 MHz | 65.6°, 63.1°, 64.8° |
| 1 | 7 | 350 MHz | 6, 14, 2 | 1.91, 2.26, 1.48 MHz | 65.6°, 63.8°, 64.6° |
| 2 | 8 | 400 MHz | 8, 17, 3 | 1.90, 2.26, 1.52 MHz | 65.6°, 63.8°, 64.7° |
| 3 | 9 | 450 MHz | 11, 21, 5 | 1.80, 2.17, 1.45 MHz | 65.9°, 64.3°, 64.5° |
| 4 | 10 | 500 MHz | 13, 25, 6 | 1.81, 2.11, 1.49 MHz | 65.9°, 64.6°, 64.6° |
| 5 | 11 | 550 MHz | 15, 29, 8 | 1.81, 2.05, 1.43 MHz | 65.9°, 64.9°, 64.5° |
| 6 | 12 | 600 MHz | 18, 31, 9 | 1.76, 2.22, 1.45 MHz | 66.0°, 64.0°, 64.5° |

The model bench also runs each corner at 125 °C for the relock row, and those runs are kept out of the table. Their bandwidth and phase margin over the levels are 2.18 to 2.47 MHz and 63.2° to 64.5° at tt, and 2.28 to 2.56 MHz and 63.0° to 64.0° at ff_cold. ss_hot is already at 125 °C and gives the table's figures.

<!-- end of levels table -->

## Modes

| Mode | Entered by | Behaviour | Time |
|---|---|---|---|
| reset | rst_n low, at once | band 0, ndiv 6, preset high, ring stopped, clk_out gated, lock, ready and cal_err low | release takes two ref_clk edges |
| start-up calibration | rst_n released, or a write of 1 to CONTROL bit 0 | The bias settles with the ring stopped and vctrl preset to vmid. Then each level's band is searched at vmid with the pump open, and each level is closed in turn and must lock. A level that fails is retried once at the neighbouring band, then marked invalid (cal_err). ready rises when the level in force is chosen, the highest valid level at or below the request. | 10 µs of bias wait. The search of all levels ends about 80 µs after reset. Each lock trial has 8 µs, and a retry first presets vctrl for 5.12 µs. |
| locked | calibration ended | The loop runs at the level in force. vhi and vlo move the band one code toward the centre at the next restart, or at once if lock is lost while a flag is up. | lock after 16 cycles with late low and 15 to 17 divider edges in 16 cycles (LOCKCFG at reset) |
| level change | level_req changed to a valid level | The ring stops for three cycles, band and ndiv change, and the ring restarts keeping vctrl. clk_out is gated until lock. | worst adjacent step 1.02 to 1.42 µs over the corners (model, electrical table) |
| standby | standby_req high, or CONTROL bit 1 | The pump opens and the ring and divider stop. Band, ndiv and vctrl are held on the filter. clk_out is low. Exit restarts the level in force, or the requested level if it is valid and has changed. | relock after 20 µs at 125 °C, 0.279 to 0.299 µs worst level over the corners (model, electrical table) |
| output gating | always | clk_en is high only while the level in force is locked, and falls and rises on the same edge as lock. clk_out never runs faster than the faster of the level in force and the requested one, and never faster than the requested one once lock is asserted. The gate takes clk_en between pulses, so no runt pulse leaves the IP. | |

A request that changes between ref_clk edges j − 1 and j is accepted at edge j + 3 (j + 4 when the first synchroniser stage misses it), and the controller acts at edge j + 4. With no band move the pump closes at j + 10.5. Requests wait while a calibration or a search runs. Standby takes priority over a level change, and a recalibration over both. A request for an invalid level is refused (STATUS bit 7) and the level in force stays. When no level is valid, no clock is given. Standby power was not simulated.

## Registers

Writes take effect on the rising edge of ref_clk with reg_we high. Reads are combinational. Other addresses read 0 and ignore writes.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | read and write | 0: recalibrate (write 1 to start, reads 0). 1: standby, ORed with standby_req. | 0x00 |
| 0x1 | STATUS | read | 0: lock. 1: ready. 2: cal_err. 3: parked in standby. 4: searching (band search or lock trial). 5: vhi. 6: vlo. 7: refused, the accepted request names an invalid level. | 0x00 |
| 0x2 | LEVEL | read | 2..0: level in force. 3: no level in force. 6..4: accepted level request. | 0x00 |
| 0x3 | LOCKCFG | read and write | 3..0: late cycles in 16 that drop lock. A write of 0 is stored as 1, since 0 would drop lock on every cycle. 5..4: edge tolerance t, lock needs 16 − t to 16 + t divider edges in 16 cycles. | 0x14 |
| 0x4 | ENDS | read | 6..0: level L is held at band 0 or 31 by band tracking. Cleared by a search of that level or a recalibration. | 0x00 |
| 0x8 + L | BAND L, L = 0 to 6 | read | 7: level valid. 4..0: band code. | 0x00 |

vhi and vlo in STATUS are the synchronised flags. A recalibration clears the band table, ENDS, ready and cal_err, and presets vctrl to vmid for 256 cycles before the search.

## Electrical characteristics

<!-- electrical table: written by scripts/datasheet.py -->

This part is generated by scripts/datasheet.py from the sign-off run of revision 0eef26b (rintile SIGNOFF FAIL, rintile_vco SIGNOFF PASS). It reads the report.json that `signoff run` leaves in build/signoff/NAME/, the spec/values.csv beside it for the figure at each corner, and signoff/rintile.toml and signoff/rintile_vco.toml with their limits files. Rerun the script after a sign-off run rather than editing this part.

| Corner | Process | Supply | Temperature | Passives (res, cap, hbt) |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 °C | typical, typical, typical |
| ss_hot | ss | 1.14 V | 125 °C | wcs, wcs, wcs |
| ff_cold | ff | 1.26 V | −40 °C | bcs, bcs, bcs |

Each row is listed at every corner where it is judged. A row with mismatch samples gives the worst sample and, in parentheses, the range of all samples. Margin is the distance from the figure to the nearer limit, negative when missed, in the row's unit (dB for a row in dBc) and in % of that limit (none for a limit of 0 or in dBc). A row marked estimate is a model estimate from simulated sensitivities and device noise, not a simulation of noise in the running loop. View says what the run simulated: "extracted" blocks come from Magic's extraction of their layout, the others are schematics with kit junction areas and estimated wire loads, and the model is fitted to the blocks' benches at the same corner.

| Row | Corner | Limit | Figure | Margin | Margin, % of limit | Status | Bench | View | Run |
|---|---|---|---|---|---|---|---|---|---|
| `range_low` | tt | at most 300 MHz | 170 MHz | 130 MHz | 43.3 % | met | vco | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `range_low` | ss_hot | at most 300 MHz | 111.1 MHz | 188.9 MHz | 63.0 % | met | vco | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `range_low` | ff_cold | at most 300 MHz | 251 MHz | 48.99 MHz | 16.3 % | met | vco | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `range_high` | tt | at least 600 MHz | 1009.9 MHz | 409.9 MHz | 68.3 % | met | vco | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `range_high` | ss_hot | at least 600 MHz | 752.9 MHz | 152.9 MHz | 25.5 % | met | vco | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `range_high` | ff_cold | at least 600 MHz | 1365.9 MHz | 765.9 MHz | 127.6 % | met | vco | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `band_overlap` | tt | at least 10 % | 79.77 % | 69.77 % | 697.7 % | met | vco | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `band_overlap` | ss_hot | at least 10 % | 89.38 % | 79.38 % | 793.8 % | met | vco | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `band_overlap` | ff_cold | at least 10 % | 61.78 % | 51.78 % | 517.8 % | met | vco | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `period_linearity` | tt | at most 3 % | 1.002 % | 1.998 % | 66.6 % | met | vco | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `period_linearity` | ss_hot | at most 3 % | 2.953 % | 0.047 % | 1.6 % | met | vco | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `period_linearity` | ff_cold | at most 3 % | 1.159 % | 1.841 % | 61.4 % | met | vco | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `duty_cycle` | tt, 20 samples | 45 to 55 % | 51.22 % (49.42 to 51.22) | 3.78 % | 6.9 % | met | duty | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `duty_cycle` | ss_hot, 20 samples | 45 to 55 % | 48.24 % (48.24 to 50.75) | 3.24 % | 7.2 % | met | duty | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `duty_cycle` | ff_cold, 20 samples | 45 to 55 % | 51.21 % (49.7 to 51.21) | 3.79 % | 6.9 % | met | duty | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `static_phase_error` | tt, 20 samples | at most 300 ps | 77 ps (29.6 to 77) | 223 ps | 74.3 % | met | pfdcp | schematic | rintile 0eef26b |
| `static_phase_error` | ss_hot, 20 samples | at most 300 ps | 90.7 ps (20.1 to 90.7) | 209.3 ps | 69.8 % | met | pfdcp | schematic | rintile 0eef26b |
| `static_phase_error` | ff_cold, 20 samples | at most 300 ps | 53.9 ps (18.5 to 53.9) | 246.1 ps | 82.0 % | met | pfdcp | schematic | rintile 0eef26b |
| `reference_spur` | tt | at most −35 dBc | −70.9 dBc | 35.9 dB | none | met, stretch goal | pfdcp | schematic | rintile 0eef26b |
| `reference_spur` | ss_hot | at most −35 dBc | −70.2 dBc | 35.2 dB | none | met, stretch goal | pfdcp | schematic | rintile 0eef26b |
| `reference_spur` | ff_cold | at most −35 dBc | −74.2 dBc | 39.2 dB | none | met, stretch goal | pfdcp | schematic | rintile 0eef26b |
| `jitter` (estimate) | tt | at most 12 ps | 9.205 ps | 2.795 ps | 23.3 % | met | model | model fitted to extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `jitter` (estimate) | ss_hot | at most 12 ps | 10.66 ps | 1.339 ps | 11.2 % | met | model | model fitted to extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `jitter` (estimate) | ff_cold | at most 12 ps | 8.587 ps | 3.413 ps | 28.4 % | met | model | model fitted to extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `jitter_stretch` (estimate) | tt | at most 9 ps | 9.205 ps | −0.205 ps | −2.3 % | missed, stretch goal | model | model fitted to extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `jitter_stretch` (estimate) | ss_hot | at most 9 ps | 10.66 ps | −1.661 ps | −18.5 % | missed, stretch goal | model | model fitted to extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `jitter_stretch` (estimate) | ff_cold | at most 9 ps | 8.587 ps | 0.413 ps | 4.6 % | met, stretch goal | model | model fitted to extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `relock` | tt, 125 °C | at most 1 µs | 0.279 µs | 0.721 µs | 72.1 % | met | model | model fitted to extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `relock` | ss_hot, 125 °C | at most 1 µs | 0.279 µs | 0.721 µs | 72.1 % | met | model | model fitted to extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `relock` | ff_cold, 125 °C | at most 1 µs | 0.299 µs | 0.701 µs | 70.1 % | met | model | model fitted to extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `level_change` | tt | at most 2 µs | 1.26 µs | 0.74 µs | 37.0 % | met | model | model fitted to extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `level_change` | ss_hot | at most 2 µs | 1.02 µs | 0.98 µs | 49.0 % | met | model | model fitted to extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `level_change` | ff_cold | at most 2 µs | 1.42 µs | 0.58 µs | 29.0 % | met | model | model fitted to extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `lock_tt` | tt | at most 300 ps | 137 ps | 163 ps | 54.3 % | met | loop | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `lock_tt_frequency` | tt | at most 0.1 % | 0.003 % | 0.097 % | 97.0 % | met | loop | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `lock` | tt | at most 300 ps | 137 ps | 163 ps | 54.3 % | met | loop | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `lock` | ss_hot | at most 300 ps | 62.3 ps | 237.7 ps | 79.2 % | met | loop | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `lock` | ff_cold | at most 300 ps | 163 ps | 137 ps | 45.7 % | met | loop | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `lock_frequency` | tt | at most 0.1 % | 0.003 % | 0.097 % | 97.0 % | met | loop | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `lock_frequency` | ss_hot | at most 0.1 % | 0.0046 % | 0.0954 % | 95.4 % | met | loop | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `lock_frequency` | ff_cold | at most 0.1 % | 0.0026 % | 0.0974 % | 97.4 % | met | loop | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `power` | tt | at most 14 mW | 3.342 mW | 10.66 mW | 76.1 % | met | loop | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `model_phase_step` | tt | at most 20 % | 7.502 % | 12.5 % | 62.5 % | met | loop | model against extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `model_phase_step` | ss_hot | at most 20 % | 5.661 % | 14.34 % | 71.7 % | met | loop | model against extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `model_phase_step` | ff_cold | at most 20 % | 8.841 % | 11.16 % | 55.8 % | met | loop | model against extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `model_frequency_step` | tt | at most 20 % | 10.56 % | 9.444 % | 47.2 % | met | loop | model against extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `model_frequency_step` | ss_hot | at most 20 % | 9.191 % | 10.81 % | 54.0 % | met | loop | model against extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `model_frequency_step` | ff_cold | at most 20 % | 13.85 % | 6.148 % | 30.7 % | met | loop | model against extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `logic_bench` | no corner | at most 0 | 0 | 0 | none | met | logic | RTL around the model | rintile 0eef26b |
| `logic_cases` | no corner | at least 7 | 15 | 8 | 114.3 % | met | logic | RTL around the model | rintile 0eef26b |
| `logic_reset` | no corner | at most 0 | 0 | 0 | none | met | reset | RTL | rintile 0eef26b |
| `logic_setup_slack` | no corner | at least 0 ns | 2.711 ns | 2.711 ns | none | met | flow | routed controller | rintile 0eef26b |
| `logic_hold_slack` | no corner | at least 0 ns | 0.096 ns | 0.096 ns | none | met | flow | routed controller | rintile 0eef26b |
| `logic_derate` | no corner | at least 5 % | 5 % | 0 % | 0.0 % | met | flow | routed controller | rintile 0eef26b |
| `logic_routing` | no corner | at most 0 | 0 | 0 | none | met | flow | routed controller | rintile 0eef26b |
| `lock_window_lead` | tt | 0.7 to 1.6 ns | 1.057 ns | 0.357 ns | 51.0 % | met | pfd_late | schematic | rintile 0eef26b |
| `lock_window_lead` | ss_hot | 0.7 to 1.6 ns | 1.479 ns | 0.121 ns | 7.6 % | met | pfd_late | schematic | rintile 0eef26b |
| `lock_window_lead` | ff_cold | 0.7 to 1.6 ns | 0.799 ns | 0.099 ns | 14.1 % | met | pfd_late | schematic | rintile 0eef26b |
| `lock_window_lag` | tt | 0.7 to 1.6 ns | 1.043 ns | 0.343 ns | 49.0 % | met | pfd_late | schematic | rintile 0eef26b |
| `lock_window_lag` | ss_hot | 0.7 to 1.6 ns | 1.496 ns | 0.104 ns | 6.5 % | met | pfd_late | schematic | rintile 0eef26b |
| `lock_window_lag` | ff_cold | 0.7 to 1.6 ns | 0.751 ns | 0.051 ns | 7.3 % | met | pfd_late | schematic | rintile 0eef26b |
| `pump_match` | tt | at most 5 % | 1.289 % | 3.711 % | 74.2 % | met | cp_current | schematic | rintile 0eef26b |
| `pump_match` | ss_hot | at most 5 % | 1.732 % | 3.268 % | 65.4 % | met | cp_current | schematic | rintile 0eef26b |
| `pump_match` | ff_cold | at most 5 % | 1.483 % | 3.517 % | 70.3 % | met | cp_current | schematic | rintile 0eef26b |
| `pump_first_pulse` | tt | 95 to 105 % | 98.89 % | 3.89 % | 4.1 % | met | cp_pulse | schematic | rintile 0eef26b |
| `pump_first_pulse` | ss_hot | 95 to 105 % | 98.86 % | 3.86 % | 4.1 % | met | cp_pulse | schematic | rintile 0eef26b |
| `pump_first_pulse` | ff_cold | 95 to 105 % | 98.89 % | 3.89 % | 4.1 % | met | cp_pulse | schematic | rintile 0eef26b |
| `vmon_high` | tt | 0.72 to 0.84 V | 0.7852 V | 0.05475 V | 6.5 % | met | vmon | schematic | rintile 0eef26b |
| `vmon_high` | ss_hot | 0.72 to 0.84 V | 0.7462 V | 0.02625 V | 3.6 % | met | vmon | schematic | rintile 0eef26b |
| `vmon_high` | ff_cold | 0.72 to 0.84 V | 0.8244 V | 0.01563 V | 1.9 % | met | vmon | schematic | rintile 0eef26b |
| `vmon_low` | tt | 0.36 to 0.48 V | 0.4152 V | 0.05524 V | 15.3 % | met | vmon | schematic | rintile 0eef26b |
| `vmon_low` | ss_hot | 0.36 to 0.48 V | 0.3952 V | 0.03519 V | 9.8 % | met | vmon | schematic | rintile 0eef26b |
| `vmon_low` | ff_cold | 0.36 to 0.48 V | 0.436 V | 0.044 V | 9.2 % | met | vmon | schematic | rintile 0eef26b |
| `vmon_hysteresis` | tt | 10 to 40 mV | 20.63 mV | 10.63 mV | 106.3 % | met | vmon | schematic | rintile 0eef26b |
| `vmon_hysteresis` | ss_hot | 10 to 40 mV | 19.56 mV | 9.562 mV | 95.6 % | met | vmon | schematic | rintile 0eef26b |
| `vmon_hysteresis` | ff_cold | 10 to 40 mV | 21.44 mV | 11.44 mV | 114.4 % | met | vmon | schematic | rintile 0eef26b |
| `restart_skew` | tt | −400 to 400 ps | −146 ps | 254 ps | 63.5 % | met | restart | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `restart_skew` | ss_hot | −400 to 400 ps | 149.6 ps | 250.4 ps | 62.6 % | met | restart | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `restart_skew` | ff_cold | −400 to 400 ps | −180.9 ps | 219.1 ps | 54.8 % | met | restart | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `restart_first_pulse` | tt | at most 1 ns | 0.7 ns | 0.3 ns | 30.0 % | met | restart | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `restart_first_pulse` | ss_hot | at most 1 ns | 0.893 ns | 0.107 ns | 10.7 % | met | restart | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `restart_first_pulse` | ff_cold | at most 1 ns | 0.542 ns | 0.458 ns | 45.8 % | met | restart | extracted ring and vcobias, other blocks schematic | rintile 0eef26b |
| `vcobias_linearity` | tt | at most 1 % | 1.446 % | −0.446 % | −44.6 % | missed, open: three attempts (doc/attempts/vcobias_linearity.md): 1/I of the output branches is 1.446% at tt, 2.033% at ss_hot and 2.252% at ff_cold on the extracted vcobias against the plan's 1% (R8) | vcobias | extracted ring and vcobias | rintile 0eef26b |
| `vcobias_linearity` | ss_hot | at most 1 % | 2.033 % | −1.033 % | −103.3 % | missed, open: three attempts (doc/attempts/vcobias_linearity.md): 1/I of the output branches is 1.446% at tt, 2.033% at ss_hot and 2.252% at ff_cold on the extracted vcobias against the plan's 1% (R8) | vcobias | extracted ring and vcobias | rintile 0eef26b |
| `vcobias_linearity` | ff_cold | at most 1 % | 2.252 % | −1.252 % | −125.2 % | missed, open: three attempts (doc/attempts/vcobias_linearity.md): 1/I of the output branches is 1.446% at tt, 2.033% at ss_hot and 2.252% at ff_cold on the extracted vcobias against the plan's 1% (R8) | vcobias | extracted ring and vcobias | rintile 0eef26b |
| `period_linearity` | tt | at most 3 % | 1.002 % | 1.998 % | 66.6 % | met | vco | extracted ring and vcobias | rintile_vco 0eef26b |
| `period_linearity` | ss_hot | at most 3 % | 2.953 % | 0.047 % | 1.6 % | met | vco | extracted ring and vcobias | rintile_vco 0eef26b |
| `period_linearity` | ff_cold | at most 3 % | 1.159 % | 1.841 % | 61.4 % | met | vco | extracted ring and vcobias | rintile_vco 0eef26b |

The rows as the configurations describe them:

- `range_low` (rintile): lowest frequency of the lowest band, over the central 80% of the control range
- `range_high` (rintile): highest frequency of the highest band, over the central 80% of the control range
- `band_overlap` (rintile): least overlap of adjacent bands that meet 300 to 600 MHz, in % of the narrower band's span
- `period_linearity` (rintile): largest distance of the period from its straight-line fit over the central 80% of the control range, in % of the band's period span, worst band
- `duty_cycle` (rintile): duty cycle at the output buffer, with mismatch, at 300 and 600 MHz
- `static_phase_error` (rintile): magnitude of the settled phase offset with mismatch and no trim, with the measured oscillator gain
- `reference_spur` (rintile): reference spur at 600 MHz from the settled control ripple and the measured oscillator gain
- `jitter` (rintile): rms jitter integrated from 10 kHz to 25 MHz at 600 MHz, estimated from the impulse sensitivity function and .noise
- `jitter_stretch` (rintile): the same jitter estimate against the stretch goal
- `relock` (rintile): time from standby exit after 20 us of standby to a phase error within 100 ps of its settled value, worst level
- `level_change` (rintile): time from a request for an adjacent level to settling within 1% of the target frequency with lock asserted, worst step
- `lock_tt` (rintile): largest phase error at the phase detector over the last 20 reference cycles, 600 MHz, every block on transistors. Judged at tt alone: the first closed loop on transistors is held at the typical corner alone
- `lock_tt_frequency` (rintile): output frequency error over the last 20 reference cycles, 600 MHz, every block on transistors. Judged at tt alone: the first closed loop on transistors is held at the typical corner alone
- `lock` (rintile): largest phase error at the phase detector over the last 20 reference cycles, 600 MHz, every block on transistors
- `lock_frequency` (rintile): output frequency error over the last 20 reference cycles, 600 MHz, every block on transistors
- `power` (rintile): supply power of the locked loop at 600 MHz, every block on transistors. Judged at tt alone: the specification sets power at 600 MHz at the typical corner
- `model_phase_step` (rintile): largest distance of the model's phase-step response from the transistors', in % of the transistors' peak phase error
- `model_frequency_step` (rintile): largest distance of the model's frequency-step response from the transistors', in % of the transistors' peak frequency error
- `logic_bench` (rintile): failed checks of the self-checking logic bench closed around the model. Judged at tt alone: the logic bench runs the RTL around the model once, with no corner
- `logic_cases` (rintile): cases run by the logic bench, the failing calibration among them. Judged at tt alone: the logic bench runs the RTL around the model once, with no corner
- `logic_reset` (rintile): outputs left unknown after reset in Icarus. Judged at tt alone: the reset test simulates the RTL in Icarus once, with no corner
- `logic_setup_slack` (rintile): worst setup slack of the routed logic at its slow and fast corners, with a 5% derate. Judged at tt alone: the flow script times the slow and fast Liberty corners itself and prints the worst
- `logic_hold_slack` (rintile): worst hold slack of the routed logic at its slow and fast corners, with a 5% derate. Judged at tt alone: the flow script times the slow and fast Liberty corners itself and prints the worst
- `logic_derate` (rintile): timing derate applied early and late in the flow's sign-off timing. Judged at tt alone: the flow script times the slow and fast Liberty corners itself and prints the worst
- `logic_routing` (rintile): violations left by the detailed router. Judged at tt alone: the flow script runs the stock flow once, with its own corners
- `lock_window_lead` (rintile): phase error at which late is set with the reference leading
- `lock_window_lag` (rintile): phase error at which late is set with the feedback leading
- `pump_match` (rintile): largest difference of the up and dn currents over vctrl 0.36 to 0.84 V, in % of their mean
- `pump_first_pulse` (rintile): charge of the first up or dn pulse after the pump closes, in % of the steady charge of the same pulse, worst of 0.3 to 5 ns
- `vmon_high` (rintile): vctrl at which vhi rises
- `vmon_low` (rintile): vctrl at which vlo rises, vctrl falling
- `vmon_hysteresis` (rintile): smaller hysteresis of the two comparators
- `restart_skew` (rintile): first feedback edge minus first reference edge at the detector after a restart, largest magnitude over levels 0 to 6
- `restart_first_pulse` (rintile): widest first up or dn pulse after a restart, over levels 0 to 6
- `vcobias_linearity` (rintile): largest distance of 1/I of the two output branches from its straight-line fit over the central 80% of the control range, in % of its span, 5 mV steps
- `period_linearity` (rintile_vco): largest distance of the period from its straight-line fit over the central 80% of the control range, in % of the band's period span, worst band, on the extracted ring and bias

<!-- end of electrical table -->

The rintile_vco release run was made at revision 42f8f92, and every file that configuration reads (the drawn cells, their layout scripts, the vco bench and the configuration) is the same at 0eef26b, so its rows carry that revision.

### Jitter

Random jitter is an estimate, not a simulation: ngspice's devices are silent in a transient run. The model takes the ring's impulse sensitivity function from charge kicks in one transient and the sources from .noise at points of the cycle, shapes each source by the loop at level 6 (600 MHz, N = 12), and integrates from 10 kHz to 25 MHz.

<!-- jitter table: written by scripts/datasheet.py -->

The model's second estimate runs the loop with every source drawn once a reference cycle (seed 1, 16384 reference cycles). The figures below are from the model bench of the sign-off run of revision 0eef26b (spec/model/CORNER/command.log; model fitted at each corner to benches on the extracted ring and vcobias, other blocks schematic), at the corners themselves. The bench's runs at 125 °C for the relock row are left out.

| Source, rms jitter | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring | 2.913 ps | 2.713 ps | 3.113 ps |
| vcobias (bias) | 8.322 ps | 9.546 ps | 7.794 ps |
| vmid | 1.248 ps | 1.858 ps | 0.849 ps |
| pump | 1.579 ps | 2.338 ps | 1.087 ps |
| ibias | 0.000 ps | 0.000 ps | 0.000 ps |
| filter resistor | 1.712 ps | 2.497 ps | 1.176 ps |
| total, the jitter row | 9.205 ps | 10.661 ps | 8.587 ps |
| time-domain run with seeded noise | 8.902 ps | 10.177 ps | 8.361 ps |

Most of the jitter comes from vcobias (bias) at every corner (80 to 82% of its variance), and the estimate misses the 9 ps stretch goal at tt and ss_hot.

<!-- end of jitter table -->

### Oscillator

These figures have no row of their own.

<!-- oscillator table: written by scripts/datasheet.py -->

They are from the vco bench of the sign-off run of revision 0eef26b (spec/vco/CORNER/command.log), on the extracted ring and vcobias with biasref as schematic.

| Corner | Band for 600 MHz | vctrl at 600 MHz | Kvco at 600 MHz | Supply pushing at 600 MHz | Band 16 at vctrl = 0.60 V |
|---|---|---|---|---|---|
| tt | 18 | 0.591 V | 425 MHz/V | 214 %/V | 563.1 MHz |
| ss_hot | 31 | 0.602 V | 609 MHz/V | 238 %/V | 398.2 MHz |
| ff_cold | 9 | 0.649 V | 329 MHz/V | 168 %/V | 797.4 MHz |

<!-- end of oscillator table -->

## Power

<!-- loop power: written by scripts/datasheet.py -->

The locked loop at 600 MHz draws 3.342 mW at tt, 2.434 mW at ss_hot and 4.777 mW at ff_cold from the IP's supply, in the transistor run started in lock of the loop bench (sign-off run of revision 0eef26b, spec/loop/CORNER/command.log, extracted ring and vcobias, other blocks schematic).

<!-- end of loop power -->

The clock root's buffer on clk_out has its own supply and is not counted. Only tt is judged, in the power row.

<!-- power by block table: written by scripts/datasheet.py -->

The table repeats the lock run of the loop bench of the sign-off run of revision 0eef26b with each block's vdd pin through its own zero-volt meter (benches/power_blocks.sh), with the same deck, presets and window (0.1 to 0.5 µs, 20 reference cycles at 600 MHz): extracted ring and vcobias, other blocks schematic. A block's power is vdd times the mean current through its meter, and its share is of the sum. lpf has no supply pin. The controller is not simulated: the loop bench drives its outputs from sources. The sum matches the repeated run's own supply within 0.1%, and the last row gives the loop bench's figure over the same window.

| Block | tt | share | ss_hot | share | ff_cold | share |
|---|---|---|---|---|---|---|
| refbuf | 9.9 µW | 0.3% | 8.5 µW | 0.4% | 11.6 µW | 0.2% |
| biasref | 87.3 µW | 2.6% | 69.9 µW | 2.9% | 109.4 µW | 2.3% |
| pfd | 38.3 µW | 1.1% | 33.7 µW | 1.4% | 43.9 µW | 0.9% |
| cp | 134.4 µW | 4.0% | 109.9 µW | 4.5% | 175.5 µW | 3.7% |
| lpf | no supply pin | none | no supply pin | none | no supply pin | none |
| vcobias | 1726.1 µW | 51.6% | 1033.1 µW | 42.4% | 2856.9 µW | 59.8% |
| ring | 1087.5 µW | 32.5% | 952.1 µW | 39.1% | 1282.2 µW | 26.8% |
| vmon | 5.9 µW | 0.2% | 4.1 µW | 0.2% | 8.6 µW | 0.2% |
| divider | 51.8 µW | 1.5% | 45.4 µW | 1.9% | 60.4 µW | 1.3% |
| outbuf | 201.0 µW | 6.0% | 177.4 µW | 7.3% | 228.7 µW | 4.8% |
| rintile_ctrl | not simulated | none | not simulated | none | not simulated | none |
| sum of the blocks | 3.342 mW | 100% | 2.434 mW | 100% | 4.777 mW | 100% |
| loop bench's figure | 3.342 mW | sum +0.00% | 2.434 mW | sum +0.00% | 4.777 mW | sum +0.00% |

<!-- end of power by block table -->

## Area

| Block | Size | Area | Source |
|---|---|---|---|
| ring | 178.5 × 42.2 µm | 7531 µm² | drawn, layout/ring.tcl |
| vcobias | 101.0 × 88.6 µm | 8949 µm² | drawn, layout/vcobias.tcl |
| controller, routed | core 318.24 × 313.74 µm, die 353.61 µm square | 99 845 µm² core, 42 981 µm² of cells | flow/run.sh, 2736 standard cells (337 flip-flops) and 16 077 fill cells |

The areas of the drawn cells are those that the rintile_vco release run (revision 42f8f92, whose drawn cells, benches and configuration are the same at 0eef26b) reports. The controller's figures are those of the flow bench in the rintile release run of revision 0eef26b. The other analog blocks are not drawn. Of them, the filter's capacitors alone take about 40,400 µm² of MIM plate: eight plates of 70.7 µm for C1 and one of 21.5 µm for C2 (circuits/lpf.sp).

In the rintile_vco release run both drawn cells show no DRC violation in the kit's KLayout deck (antenna and density rules not run) and match their schematics in LVS (ring 197 devices and 13 ports, vcobias 27 devices and 6 ports). The extraction is capacitance only, with 896.6 fF of wiring in the ring and 426.2 fF in vcobias.

## Controller timing

flow/constraint.sdc sets the controller's timing, with a 5% derate early and late, at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners of the kit's cells:

| Item | Constraint |
|---|---|
| ref_clk | 20 ns |
| fb_clk | 4.11 ns, asynchronous to ref_clk (Gray count through a two-flop synchroniser) |
| rst_n, level_req, standby_req, reg_addr, reg_wdata, reg_we | input delay of 0 to 4.0 ns after ref_clk, launched by the tile's registers on ref_clk |
| late, vhi, vlo | same budget, to the first synchroniser stage |
| lock, ready, cal_err, reg_rdata | 4.0 ns of the next ref_clk cycle left to the tile |
| band, ndiv, ring_en, div_sync, cp_en, preset, clk_en | 2.5 ns of the cycle left to the analog blocks |

In the flow bench of the release run of revision 0eef26b the routed controller had 2.711 ns of setup slack (slow; 3.555 ns fast) and 0.096 ns of hold slack (fast, the removal check from rst_n into the reset synchroniser; 0.259 ns slow), with the derate measured at 5.00% early and late on the worst register path, and no routing violations. The constraints' only exception declares the two clocks asynchronous. The Gray counter's reset leaves the ref_clk domain without a synchroniser; its release is safe because fb_clk is held low then (doc/controller.md).

## Plots

Tuning curves of every band at tt, from the vco bench of the release run of revision 0eef26b on the extracted ring and vcobias (`make plots-from-run`).

![Tuning curves at tt](plots/tuning_tt.png)

A 2.5 ns reference phase step at 600 MHz, N = 12, at tt, on the transistor loop (extracted ring and vcobias, other blocks schematic) and on the model, from the loop bench of the same run.

![Phase step at tt, transistors and model](plots/lock_tt.png)

Phase noise at 600 MHz by source at tt, an estimate from the impulse sensitivity function and .noise, not a noise simulation (model bench of the same run, fitted to the extracted ring and vcobias).

![Phase noise by source at tt, an estimate](plots/phase_noise_tt.png)

The drawn ring and vcobias in the kit's layer colours (`make layout-plots`), and the routed controller (`make flow`).

![Ring layout](plots/layout_ring.png)

![vcobias layout](plots/layout_vcobias.png)

![Routed controller](plots/layout_ctrl.png)

## Open items

rintile is not signed off: its release run ends SIGNOFF FAIL and its CI run SIGNOFF OPEN. The drawn ring and vcobias are signed off as a block (rintile_vco, SIGNOFF PASS). signoff/pending lists every item that fails or is not built, with its figure, its reason and, where three attempts were made, the record in doc/attempts/. For an integrator the main ones are these:
- vcobias's converter holds three single 40 µm PMOS fingers, a width at which the kit's model gives less current than at 20 µm; in 10 µm fingers the bias draws 0.35 mW less at tt, the ring runs 7 to 11% slower at tt, Kvco at ss_hot rises to 810 MHz/V and the model at tt run at 125 °C gives 12.29 ps of jitter estimate (schematic copy, doc/attempts/vcobias_fingers.md). Every figure here comes from the kit's model with the devices as drawn, and the mend, which sets the filter and bias again and redraws vcobias, is not made;
- vcobias's own 1/I law is 1.4 to 2.3% from a straight line against the plan's 1%, though the ring's period linearity row (3%) is met;
- the jitter estimate misses the 9 ps stretch goal at tt and ss_hot, and vcobias draws 1.74 mW at tt against the plan's 1.2 mW;
- Kvco at 600 MHz spans 329 to 609 MHz/V and the supply pushing 168 to 238 %/V, outside the plan's bounds; the loop holds 1.43 to 2.56 MHz and at least 63.0° in every model run;
- the detector's reset overlap is 0.33 ns at ff_cold against the plan's 0.4 ns;
- at the crossings outside the sign-off corners, the loop bandwidth at ff, 125 °C, 1.14 V and period linearity at ss_hot with bcs passives miss (doc/runs.md);
- only the ring and vcobias are drawn.
