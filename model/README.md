# Loop model and logic bench

The model is an event-driven simulator of the rintile loop in C++17. It holds the reference, the retime flip-flops, the phase detector, the pump, the filter, the ring, the divider and vmon, and it is driven either by the Verilated controller (rtl/) or by a fixed script that copies the transistor loop deck. Every number comes from a plant file that benches/model.sh writes from the block benches at one corner. Nothing in the code stands for a measured figure.

## Loop

Between events the filter is solved in closed form. The pump current is piecewise constant in time and linear in vctrl (`a + b (vctrl - 0.6)`), and the preset switch adds a conductance to vmid, so the two states (vctrl on C2, the C1 node behind R) follow `x(t) = exp(A t) x0 + phi(A, t) b`. A and phi(A, t) are taken from their two real eigenvalues.

The ring advances its phase at `F / (p0 + p1 vctrl)`, with vctrl clamped to the control range, 0.4025 to 0.7775 V, and F the drift and pushing factor `(1 + drift_per_k (T - temp)) (1 + push_per_v (V - vdd))`. The phase is integrated by Gauss-Legendre quadrature over pieces of at most 0.25 ns, and each ring edge is found by Newton steps on that integral. Every ring edge is an event, and clk_out is checked cycle by cycle. The divider emits fb_clk on every Nth ring edge and reloads N at that edge.

We use these events:

| Event | Time | Action |
|---|---|---|
| ref_clk rising | reference source | retime flip-flops sample ring_en and div_sync, controller clocked, vmon sampled |
| ref_clk falling | half a period later | controller clocked (the cp_en flip-flop) |
| ck_ref | rising edge + clk_to_q | reference edge at the detector |
| controller outputs | clock edge + clk_to_q | band, ndiv, cp_en, preset, clk_en reach the blocks |
| retime | rising edge + clk_to_q | ring and divider start or stop |
| ring edge, fb_clk | from the ring phase | clk_out (if clk_en), divider count, detector, controller |
| pfd reset | second edge + reset_s | up and dn fall together |
| late sample | first edge + reset_s + threshold | late set when the second edge came later than late_lead_s (up first) or late_lag_s (dn first) |
| pump | pulse end + width_offset_s | the pump stops conducting |

A ring start sets the ring phase ahead by `-restart.L.skew_s` (L from ndiv). The first feedback edge after a restart on target frequency comes exactly skew_s from the reference edge that follows the retiming edge. A stop lets the ring finish its cycle and halt on its next edge. While cp_en is low the detector is held and late is cleared. The hold leakage, the sum of leak_a and the three leak keys, flows into vctrl whether the pump is open or closed. The first comparison after cp_en rises scales both pump currents by first_ratio. The pump sources cannot drive vctrl past the supply or ground.

The controller's outputs all pass clk_to_q before they reach the blocks, as kit flip-flops do. A controller that writes cp_en on the rising edge therefore ties with ck_ref, and the model lets ck_ref win (the edge is lost while the detector is still held). That is why the logic fault releases the pump half a cycle early rather than on the rising edge.

## Plant file

One `key value` pair a line, `#` starts a comment, SI units. The reader stops on a missing key, a value that is not a finite number or has the wrong sign, a key given twice and an unknown key, and names the file and line. `rtmodel step` accepts a plant without the `noise.*` keys and vcobias.pole_hz, since it runs without noise and without the loop gain. `rtmodel relock` accepts a plant without the `noise.*` keys too, which is what the model bench writes at 125 °C for relock_125, but needs vcobias.pole_hz, since its bench sets its period tolerance from each level's loop gain. `rtmodel loop` needs only the header, the band lines, the pump lines, the filter, vmid_v and vcobias.pole_hz, which is what the plant bench (`benches/model.sh plant`) writes. It reads any other group of keys that the file gives (drift, pushing, pump pulse, leakage, detector and restart, preset, vmon, noise), and then needs the whole group. Every other command needs every key, and a plant with noise must hold all of them.

| Key | Use |
|---|---|
| corner, vdd, temp, reference_hz | conditions of the fit |
| band.B.p0, band.B.p1 (B = 0 to 31) | period line of the ring at clk_out |
| drift_per_k, push_per_v | frequency factor at a fixed code |
| icp_up.a, icp_up.b, icp_dn.a, icp_dn.b | pump currents, linear in vctrl about 0.6 V |
| pump.width_offset_s, pump.first_ratio | pulse charge, first pulse |
| leak_a, leak.filter_a, leak.vmon_a, leak.vcobias_a | leakage into vctrl of the pump (its switches, hold buffer input and preset switch), the filter (R, C1 and C2), vmon's comparator inputs and vcobias's follower gate, at vctrl_mid with the pump open |
| filter.r_ohm, filter.c1_f, filter.c2_f | loop filter |
| pfd.reset_s, pfd.late_lead_s, pfd.late_lag_s | reset overlap and lock window |
| retime.clk_to_q_s, restart.L.skew_s (L = 0 to 6) | restart timing |
| preset.r_ohm, vmid_v | preset switch |
| vmon.high_v, vmon.low_v, vmon.hysteresis_v | vhi and vlo thresholds |
| noise.ring.a2/a3, noise.bias.a2/a3, noise.vmid.*, noise.pump.*, noise.ibias.* | jitter sources |
| noise.B.white_s2hz, noise.B.flicker_s2 (B = refbuf, launch, divider, outbuf) | edge time noise of an edge path, `white + flicker/f` in s²/Hz |
| vcobias.pole_hz | vcobias from vctrl to the ring's frequency, as one pole |
| noise.bias.device.NAME.a2/a3 | part of the bias source from one device, optional |

## Programs

Both programs are built by `make model` into build/bin. Verilator is taken from the `verilator` on PATH (its own VERILATOR_ROOT), because /usr/bin may hold a verilator_bin of an older release.

| Command | Prints |
|---|---|
| `rtmodel summary PLANT [--csv FILE]` | per level: band nearest the level at vmid, vctrl, Kvco, bandwidth, phase margin; the hold leakage by block, the vcobias pole and the static phase error at level 6; jitter per source and of the five largest bias devices; the seeded time-domain jitter; `jitter_ps = X` |
| `rtmodel loop PLANT` | per level: band, vctrl, Kvco, bandwidth and phase margin as `summary` prints them; `loop_bandwidth_min_mhz`, `loop_bandwidth_max_mhz` and `phase_margin_min_deg` over the seven levels |
| `rtmodel relock PLANT` | per level the relock time after 20 us of standby, with no flag and with vhi or vlo up, `relock_us = X` (the worst) |
| `rtmodel level PLANT` | every adjacent level change, with no flag and with a band move pending each way, `level_change_us = X` (the worst) |
| `rtmodel supply PLANT` | per level a supply step of 10, 30 and 60 mV down and up, with no flag and with vhi up, `supply_step_max_uninterrupted_mv`, `supply_step_flag_max_uninterrupted_mv`, `supply_step_peak_ps`, `supply_step_overspeed_pct` |
| `rtmodel step PLANT --band B --vctrl V --ndiv N --stop T --csv FILE [--phase-step S --at T] [--freq-step F --at T]` | one line; the CSV of the step response |
| `rtmodel compare MODEL.csv TRANSISTOR.csv --column phase\|frequency [--from T] [--target HZ]` | `error_pct`, `peak_ps` or `peak_hz` and `target_hz`, `edges` |
| `rtlogic PLANT [CASE...]` | one line a case, `failures = N`, `cases = M` |

Lines without ` = ` are notes and are not judged. The exit status is 0 on success, 1 when a sequence failed (calibration, a lock that never came), and 2 on a usage or input error. No figure is printed after a failure.

Relock is measured at every level after calibration. The level is locked and held 5 us, standby is requested, and after 20 us in standby the request is dropped 1 ns after a reference edge, which gives the request synchroniser its longest wait. The time runs from that drop to the last reference edge whose phase error lies more than 100 ps from the mean error 10 to 12 us after the exit. Level change is measured from the request to the first reference cycle after which the ring's frequency stays within 1% of the target with lock asserted, over 10 us.

Both are also run with a band move pending. A fresh bench is calibrated for each level (relock) or each step (level change), and once the level is locked its bands are scaled in 200 steps over 40 us, slowly enough that lock holds, until it locks halfway between vmon's high threshold and 0.7775 V (vhi up) or between the low threshold and 0.4025 V (vlo up). The standby exit must keep the band, and the level change must move the first level's band by one code toward the flag.

The supply step is applied with the plant's supply pushing to a fresh bench locked at each level, 5 us after lock, and held for 20 us. Each line gives the peak phase error after the step, whether lock and clk_en dropped, and the largest single-period overspeed of clk_out over the level's period. `supply_step_max_uninterrupted_mv` is the largest step, of 10, 30 and 60 mV, at which no step of that size or smaller stopped clk_out at any level (0 if 10 mV already does). Every step is then run again with vhi raised after the 5 us hold, as for relock, and `supply_step_flag_max_uninterrupted_mv` is the same figure for those runs (the peak error and overspeed figures come from the runs with no flag alone). The model moves only the ring's frequency with the supply, and the step is instantaneous.

### Step run and comparison

`rtmodel step` drives the controls as the transistor loop deck does: ring_en and div_sync rise at 8 ns, cp_en at 23 ns, and the reference rises at 10 ns and every 20 ns after. The filter starts at `--vctrl` on both nodes. A phase step delays every reference edge from the first one at or after `--at` by S. A frequency step changes the reference period to 20 ns/(1 + F) from the interval that holds `--at`. An `--at` after a step option belongs to that step, and one given before both applies to both.

The CSV has the columns `time_s,phase_error_ps,vctrl_v,frequency_hz`, one row for each reference edge at the detector after the pump closes. The phase error is the nearest feedback edge minus the reference edge. The frequency is N over the feedback period that ends at that feedback edge, as benches/model.sh measures it on the transistors, and rows without an earlier feedback edge are left out.

`compare` pairs every transistor row at or after `--from` with the model row nearest in time, and fails when that row is more than a quarter of the transistors' median row spacing away. It prints the largest distance of the chosen column in % of the transistors' peak (peak of |phase error|, or peak of |f - target|). The target is N times the reference frequency, both taken from the transistors' last ten rows unless `--target` gives it.

### Jitter

The estimate is made at level 6 (N = 12), on the band and vctrl that `summary` prints, with the loop gain `L(s) = Icp Kvco B(s) Z(s) exp(-s T/2) / (N s)`, where `B(s) = 1/(1 + s/(2 pi vcobias.pole_hz))` is vcobias with its ring load. The noise bench fits that pole to the phase from vctrl to the ring's frequency in an AC run of vcobias loaded by the stopped ring, with the ring's measured sensitivities to vbn, vbp and the band groups' gates, from 0.1 to 10 MHz. Each sensitivity comes from a run started from its own operating point with vbn or vbp raised by 2 mV, so the group nets behind the band switches have settled, and the same AC run's gain from vctrl at 10 kHz is held to the Kvco of the preset band's line (noise_gain_match). The bandwidth and phase margin of every level use the same gain. Each source is taken to the output phase and integrated from 10 kHz to 25 MHz:

| Source | Shaping |
|---|---|
| ring, bias | `S(f) |1/(1 + L)|^2` |
| vmid | `S_v (Kvco/f)^2 |B|^2 |1/(1 + L)|^2` |
| resistor | 4kTR onto vctrl through `C1/(C1 + C2 + s R C1 C2)`, then as vmid |
| pump | `(d S_white + d^2 S_flicker/f) (2 pi N/Icp)^2 |L/(1 + L)|^2`, d the duty |
| ibias | `S_rel` times the net pump current squared, as the pump |
| refbuf, launch, divider | `S_t(f) (2 pi f_out)^2 |L/(1 + L)|^2`, launch twice |
| outbuf | `S_t(f) (2 pi f_out)^2` |

The pump conducts for the duty `d = (reset_s + |static error|)/T` of each reference period. Its white noise passes in proportion to d, and its flicker noise, slow against the period, as d squared. The static error is the one at which the up and dn charges and the charge the hold leakage takes in a period balance, so the leakage also moves the duty.

ibias scales the up and dn currents alike, so its noise reaches vctrl only through their net current. In lock that is the current the hold leakage takes, and we use the magnitude of the hold leakage for it. This source therefore prints near zero.

The edge paths add the noise of an edge's time. refbuf, the detector's launch flip-flop and the divider move the reference or feedback edge that the detector compares, so they are shaped by the loop's low-pass as the reference is, and outbuf adds to the output directly. The reference and the feedback each pass a launch flip-flop, and the two are copies, so the launch source counts one flip-flop twice. benches/edges.sh measures each path as the ring bench measures the ring: charge kicks into the nodes of one copy of the block give each node's delay per coulomb through the edge, and .noise with the block held at each kick's point of the cycle gives every device's noise current into the kicked node. White noise adds in power over the edge, and each device's flicker amplitude is summed over the edge before it is squared. The white part is then spread over the edge rate, 50 MHz for the reference and feedback paths and 600 MHz at the output. The retime flip-flops of ring_en and div_sync hold a steady output in lock, so they move no edge and are not a source.

The output says that the figure is an estimate from simulated sensitivities and device noise.

The bias source is also split by device. benches/noise.sh takes each device's output noise from the same .noise run and fits it as it fits the total, for every device of vcobias and for the ring's band switches (`ring.NAME`). A device carries its schematic name even when the extracted netlist is simulated, because benches/device_names.awk matches the extracted devices to the schematic by model and nets. A device missing from the schematic is named by its model and nets, and several schematic devices on the same nets by their names joined with `+`. Any number of devices may be given, each with both keys, and a plant without them loads as before. NAME is made of dot-separated words of a to z, 0 to 9, `_` and `+`, and any other key under noise.bias.device is refused. `summary` shapes each device as the bias source and prints the five largest with their share of the bias variance, and the CSV gets a `bias.NAME` column for each of them.

The second estimate runs the loop with every source drawn once a reference cycle (seed 1, 1500 cycles to settle, then 16384 cycles recorded). Flicker noise is a sum of first-order processes two a decade from 100 Hz. The ring phase at each reference edge, less its mean and slope, gives a Hann-windowed periodogram that is integrated over the same band. This run holds the ring, bias, vmid, pump, ibias and resistor sources, with the pump scaled by its duty as above, but not the edge paths, and its ring follows vctrl without the vcobias pole.

## Logic bench

benches/logic.sh runs `rtlogic` on model/plant_tt.txt, a file that `model/make_plant.sh` writes from the model bench at tt (never edited by hand, and not a built-in fallback). The bench fails when the binary or the plant file is missing or when rtlogic does not end normally.

Every case builds its own bench from the plant and changes the plant as listed. These checks run through every case, and a case fails on the first of them that trips:

- clk_out is never shorter than the period of the faster of the level in force (ndiv) and the requested level, and after lock rises following a request, never shorter than the requested level's. A period may come short by the ripple of one pump pulse as long as the lock window on C2 (`Kvco Icp window / C2`, at each level's operating point) plus 0.5% of frequency, which is about 2.2% with the schematic figures.
- lock is never asserted while cp_en is low.
- clk_en rises on the reference edge that asserts lock and on no other, and lock never rises with clk_en low.
- The first comparison after every restart pairs the first feedback edge with the reference edge one period after the retiming edge (R15). When the ring restarts within 0.5% of its level's frequency (a standby exit), that first up or dn pulse, reset overlap included, is at most 1 ns. After a band change or a preset the pulse also carries the ring's frequency error, so only the pairing is held there.

| Case | Plant change | Passes when |
|---|---|---|
| cold_start | none | every level valid, cal_err low, each level locks within 20 us, runs within 0.1% of its frequency, and its code is within one of the band nearest at vmid |
| calibration_fails | band 31 at 0.9 V 4% short of level 6 | cal_err set, valid bits 0111111, a request for level 6 is refused and level 5 stays locked |
| count_window | all bands alike, giving 63, 64, 65 and 128 divider edges a 64-cycle window at level 0 | level 0 reads band 31 for 63 and band 0 for the rest, and is valid except at 128 |
| reach_level6_inside, reach_level6_outside | band 31 at 0.9 V 1% over or under 600 MHz | valid bits 1111111 or 0111111, cal_err to match |
| reach_level0_inside, reach_level0_outside | band 0 at 0.3 V 1% under or over 300 MHz | valid bits 1111111 or 1111110, cal_err to match |
| lock_held_low | band 0 at vmid 0.5% over 300 MHz, late stuck low | lock low through the search and 20 us of standby at levels 0 and 6 |
| output_gating | bands scaled so that band 31 at vmid runs 1200 MHz | periods hold through level changes, standby and a 5 ns reference hit, over at least 10,000 edges |
| request_timing | none | 3 to 4, 4 to 3 (high bit first) and 1 to 6, with 0.7 ns between bits and the first bit 0.1 to 1.3 ns before a reference edge in 0.1 ns steps: at least one edge samples a mixed code, only the old and new levels are ever in force, and each request locks |
| standby_every_level | none | every level relocks after 20 us of standby, with clk_en, cp_en and the ring off while parked |
| level_steps | none | every adjacent change up and down settles within 10 us |
| first_pulse | none | a standby exit at every level, 14 or more restarts checked |
| end_band_held | bands scaled so that level 6 locks on band 31 halfway between vmon's high threshold and 0.7775 V | vhi up, a 3 ns reference hit and a change to level 5 and back leave level 6 on band 31 with its ENDS bit set, with no search and no interruption of clk_out in the hit |
| phase_excursion | none | a 3 ns reference hit at level 3 drops lock, clk_en stays high, and lock returns |
| count_alternating | at level 3, the pump held off and the ring 17.5/16 of the level | the 16-cycle count alternates 17 and 18: clk_en falls once and does not rise in 6 us, then the loop relocks |
| late_limit_zero | none | a LOCKCFG write of 0x10 reads back 0x11, and levels 0 and 6 hold clk_out for 10 us |
| standby_pending | bands scaled to raise vhi, then vlo, before standby (fresh bench a level) | every level relocks on its kept band |
| level_change_pending | bands scaled to raise vhi, then vlo, at the first level (fresh bench a step) | every adjacent step settles within 10 us and moves the first level's band one code |
| warm_up | drift at a fixed code 0.2%/K with the plant's sign, calibrated at -40 C, warmed to 125 C over 600 us at level 6 | vhi or vlo rises and level 6 moves, and after each move every other level holds its calibrated code scaled by level 6's cumulative ratio; no band search, every clock interruption under 5 us, level 6 locked at 125 C, then every other level locks within 10 us |
| reset_mid_run | none | rst_n mid-run returns the outputs to their reset state at the first reference edge and stops the ring within three, then a clean calibration and lock |

The reach cases print the band's end frequency and the same figure for each half-unit leg (the band's frequency over 7 + code, 7 the fixed legs), and warm_up prints the drift, whether the flags rose, level 6's moves, how many interruptions it counted and the longest.

## Tests

`make test` runs the unit tests with ctest. rtl.rescale runs the controller's rescale module in Icarus over a sequence of moves of an active level from code 24, with four other levels at 0, 2, 10 and 31 and one searched again midway, against codes worked by hand in model/tests/rescale_tb.sv. The filter is checked against a fine Runge-Kutta run, the plant reader against missing and malformed keys (bias device keys among them), the loop on a phase and a frequency step, and the analysis against the crossover estimate `Icp Kvco R/(2 pi N)`, an integral known in closed form and two bias devices that hold a quarter and three quarters of the bias noise. Further analysis tests check the static error's shift by the hold leakage, the margin the vcobias pole takes, white outbuf noise added unshaped, the launch source counted twice, and the pump's flicker and white noise against its duty squared and its duty. The plant tests refuse a plant without any one of the leakage, edge and pole keys, and a plant read without noise and without vcobias.pole_hz has no loop gain. relock gives the tt plant's 0.259 µs from that plant without its noise keys, and refuses it without vcobias.pole_hz as well. tests/cases/model/plant_loop.txt holds only the loop keys of plant_test.txt. Read for the loop, it gives every level the bandwidth and margin of the full plant, where the closed forms of |L| and of the margin (the filter's zero and pole, the vcobias pole and the half-period delay) give exactly 1 and the same angle. It is refused by every other command and with a loop key missing, a group given in part or a garbled value (plant_loop_garbled.txt). The comparison has tests with known answers, distances of both signs, swapped arguments, and missing, short, garbled and unordered files. tests/cases/model/plant_test.txt is a fixture built from the schematic figures at tt with period lines `(a + a' vctrl)/(8 + band)`, and it is not a fitted plant.
