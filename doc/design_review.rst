Design review
=============

The plan was reviewed against the specification before design work, by reviewers who had no part in it, working concrete cases by hand calculation. Every fault found is listed here with its fix and the test or run that covers it. A second review of the plan added the cases S1 to S4, a review of the plan against the first loop's figures added R11 to R15, a review of the drawn ring and bias added R16, R17 and R23, reviews of the landed design added R18 to R22 and R24 to R29, and a review of the sign-off's cost added R30 to R34, of which R33 was withdrawn. "Exists" says whether the covering test or run is in the project now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - R1
     - The layout factor (0.45 to 0.8) and a 2.3:1 corner spread need about 4.6:1 of range, and 8 fixed and 15 switched legs give at most 4.05:1, so 300 to 600 MHz is lost after extraction.
     - blocker
     - 4 fixed and 15 switched legs (6.7:1, lowest overlap 39% of a span), re-centred after the first extraction, range kept at 1.2 times twice the measured corner spread.
     - range and overlap rows of the vco bench at every corner; the crossing runs
     - yes: all 32 codes at every corner on the extracted ring and bias, and at the four crossings (doc/runs.md); the extracted ring runs at 0.90 to 0.94 of its schematic, so the legs were not re-centred
   * - R2
     - A 6-bit count of 64 divider edges reads 0, so the band search calls every band slow and ends at band 15 with cal_err low.
     - blocker
     - The Gray counter only carries counts across the domains; a 12-bit accumulator is compared with 64.
     - logic bench cases across the corner and layout range; a count test at 63, 64, 65 and 128 edges
     - yes: logic bench cases count_window (63, 64, 65 and 128 edges) and the searches of every case
   * - R3
     - On standby exit the pump closes on the reference edge that the detector must see, so the first compared edges give an 18 ns pulse of the wrong sign, and the restart path adds up to 2.1 ns of skew.
     - blocker
     - ring_en and div_sync retimed by kit flip-flops clocked by ref_clk, the reference through a matching flip-flop, detector released on the following falling edge, skew under 0.4 ns and fitted into the model.
     - a restart bench at each corner; model relock at 125 °C at every level
     - yes: divider moved to stage 3, restart runs (benches/restart.sh, run by the model bench) at each corner in CI with every level, the model's relock at 125 °C from the fitted skew
   * - R4
     - Measured only at vmid, a level just out of reach gives the same search trace as one just within reach.
     - major
     - Bands 0 and 15 are tried, every level must lock within 8 µs, a failing level is tried at the neighbouring band and then marked invalid with cal_err.
     - logic bench cases at 20 and 22 MHz a unit (level 6) and 43 and 45 (level 0)
     - yes: logic bench cases reach_level6_inside, reach_level6_outside, reach_level0_inside and reach_level0_outside
   * - R5
     - With the detector held, late keeps its last value, so lock stays asserted through standby and can assert during the search.
     - major
     - late is cleared while the detector is held, lock is held low whenever the pump is open, and the count window is 15 to 17.
     - logic bench checks through calibration and standby; a case 0.5% off frequency with late stuck low
     - yes: late clearing in pfd; logic bench case lock_held_low (search 0.5% off with late stuck low, and standby)
   * - R6
     - An asynchronous ring stop leaves a pulse of 0 to 833 ps at clk_out.
     - major
     - The ring stops only while the gated stage's output is high, and clk_out passes the kit's clock gate.
     - ring stop bench (20 phases at 300 and 600 MHz, each corner, narrowest clk_out pulse); the same with rst_n
     - ring stop bench yes (run by hand); rst_n reaches the ring only through the ring_en retime flip-flop, and the logic bench case reset_mid_run checks that the controller's outputs return to reset at once
   * - R7
     - The loop table did not add up: tt came out at 1.4 MHz and the bounds at 3.7 MHz and 47°.
     - major
     - Icp 25 µA ±25%, Kvco 0.36 to 0.51 GHz/V, R 14 kΩ, C1 40 pF, C2 1.2 pF; the model prints bandwidth and phase margin per level and corner. The measured Kvco (355 to 625 MHz/V) left ss_hot at 56.6°, so the filter became 12.5 kΩ, 40 pF and 0.9 pF, and with the extracted ring C2 became 0.7 pF.
     - Kvco figure of the vco bench; the model's print; model agreement at ff_cold
     - yes: the model bench prints bandwidth and phase margin for every level at each corner, and the loop bench compares model and transistors
   * - R8
     - A beta-multiplier I0 drifts the reciprocal law off its linear point, from 0.5% to 4.4% of 1/I linearity over corners.
     - major
     - I0 from a replica of the output stage; a level that loses lock is searched again.
     - period linearity at ss_hot and ff_cold; a vcobias 1/I bench; a fixed-code sweep from −40 to 125 °C; a logic bench drift case
     - period linearity yes; fixed-code runs at −40 and 125 °C in the model bench at each corner; logic bench case warm_up; the vcobias 1/I bench (benches/vcobias.sh) at every corner on the extracted vcobias, whose row vcobias_linearity misses the plan's 1% (1.45 to 2.25%) and is listed with three attempts
   * - R9
     - The bias's noise moves every stage at once and was left out; with 50 µA branches jitter reached 11.6 ps at ss_hot before divider and buffers.
     - major
     - Jitter budgeted at the worst corner, vcobias output branches of at least 250 µA in long devices, the bias's current noise in the model, the figure printed by source.
     - the jitter row at every corner with its breakdown; a vcobias .noise bench on the starving current
     - yes: jitter row at every corner with its breakdown by source, vcobias .noise in the model bench's noise run, output branches of at least 250 µA
   * - R10
     - About 730 instances at up to 220k steps gave 20 to 44 minutes a corner.
     - major
     - The kit device's own ng and m keep the loop small, it starts near lock and saves only measured nodes, and a corner over 30 minutes uses the two-run form.
     - run times in the sign-off report for each bench and corner; the loop's CPU time (doc/runs.md); a make target printing the loop's step counts at ss_hot
     - yes: run times in the sign-off report and doc/runs.md; make loop-steps; the loop takes the two-run form, with its lock rows from 20 transistor cycles started in lock
   * - S1
     - After loss of lock on a fast die the search runs band 15 at vmid, near 1150 MHz, and full pulses reach the tile's logic built for 600 MHz.
     - major
     - clk_en stays low from every loss of lock, search or ring stop until lock is asserted.
     - logic bench check on every clk_out period against the requested level
     - yes: logic bench case output_gating, every clk_out period of a fast die
   * - S2
     - Calibrated cold and run hot, the codes of the unused levels go 33% stale, so a level change sticks at the end of the control range.
     - major
     - The locked level's vctrl is tracked and all seven codes shift with it; a level that fails to lock is searched again.
     - model case calibrated at −40 °C and changed at 125 °C
     - yes: logic bench case warm_up, calibrated at −40 °C and warmed to 125 °C
   * - S3
     - level_req changes three bits at once, and an unsynchronised sample can read 111 (N = 13) or 000.
     - major
     - Every request bit is synchronised, a level is accepted after two equal samples, and level 7 is ignored.
     - logic bench sweep of the request timing against ref_clk
     - yes: logic bench case request_timing, requests from a 31.3 MHz always-on clock at many phases
   * - S4
     - late samples up or dn 1 ns after it rises, but the pulse includes the reset overlap, so the lock window is about half the stated 1 ns.
     - major
     - The lock-window delay is 1 ns plus the reset overlap; the switching point is measured for both signs at each corner and used by the model.
     - pfd late bench at each corner, with the project's rows lock_window_lead and lock_window_lag and a planted fault; the model's lock window
     - yes: pfd bench and rows; the model takes its lock window from the coarse pfd_late run at its corner
   * - R11
     - The controller sees only lock, late and the divider count, so a die warming at one code leaves the control range near +28 °C at ff_cold, and the first sign is a lost lock with 13 to 20 µs of stopped clock.
     - blocker
     - vmon: two comparators on vctrl near 0.40 and 0.80 V. On a flag the active level moves one band toward the centre at its next restart, or at once with clk_en low if lock is lost while the flag is up, and the other levels' codes are rescaled by the ratio of leg counts.
     - vmon bench at each corner with the rows vmon_high, vmon_low and vmon_hysteresis; logic bench case warming from −40 to 125 °C that counts each clock interruption and its length
     - yes: vmon bench and rows at each corner; logic bench case warm_up
   * - R12
     - The loop command with a phase step, a frequency step and separate band-choice runs needs 2200 to 2600 s a corner before the model's fits, and the two-run form holds no step to compare.
     - blocker
     - The presets come from the fits that the same command makes for the model, with no band-choice runs. The phase step and the frequency step each run on transistors from those presets once settled, side by side, for 0.5 µs after the step, and the lock rows take the two-run form: the last 20 reference cycles of a third transistor run, started in lock from the same presets beside them.
     - the loop bench's model_phase_step and model_frequency_step rows and its wall time at each corner (doc/runs.md)
     - yes: loop bench at each corner; wall times in doc/runs.md
   * - R13
     - At ff_cold bands 0, 1 and 2 run at about 295, 365 and 435 MHz at vmid, so 350 and 400 MHz share band 1 and a level change restarts 7 MHz off, which takes about 2.06 µs.
     - major
     - A half-unit leg group and band[4:0], so the band step (12.5% at code 0) is finer than the level step at every corner.
     - the vco bench over all 32 codes at each corner; the model's print of every adjacent level change
     - yes: vco bench over 32 codes; model bench's level-change print
   * - R14
     - On standby entry the ring stops, so a requester clocked by clk_out can never drop standby_req.
     - major
     - level_req and standby_req come from a clock that runs in standby, stated in the port table.
     - the logic bench's requester runs on its own always-on clock; doc/controller.md
     - yes: doc/controller.md port table; logic bench requester on its own clock
   * - R15
     - RTL that releases the pump half a cycle early lets the next reference edge meet a ring only then starting, which gives an up pulse of about 20 ns and relock in 1.0 to 1.1 µs.
     - major
     - The model holds ring_en, div_sync and the reference retime as flip-flops with their latency and fitted skew, and the logic bench fails any first up or dn pulse over 1 ns after a restart.
     - logic bench case on the first pulse after every restart; the logic fault patch
     - yes: logic bench case first_pulse; tests/faults/pump_release_early.patch
   * - R16
     - The kit's PSP card gives a single sg13_lv_pmos finger of 40 µm 3.5 µA where four fingers of 10 µm give 41.8 µA, and vcobias's I0 diode and sources were single 40 µm fingers, its sinks single 20 µm fingers, and the ring's band-4 switch one 16 µm finger in the schematic against eight of 2 µm in the layout, so every figure through vcobias came from devices outside the model's fitted range.
     - blocker
     - Every MOSFET in fingers of at most 10 µm, ratioed devices in equal fingers and lengths (the ring's bias diodes in the legs' own units), the band switches' schematic as drawn, vcobias re-sized, re-centred and redrawn, the ring re-centred on it with 7 fixed legs and an off dummy at each row's end, and every bench rerun on the extraction.
     - tests/finger_width.py on every circuit and both extracted netlists (`make fingers`, part of `make check`) with its planted 12 µm case; every bench on the new extraction
     - yes: the finger test in CI; every bench reruns on the extraction in CI
   * - R17
     - At ss_hot and vctrl 0.84 V the I0 sources sat at 0.107 to 0.133 V of vsd, so I0 fell 9 to 14% across 0.36 to 0.84 V and period linearity at ss_hot reached 2.953%, and 3.425% with bcs passives.
     - major
     - I0 sources at 3 µm in 64 fingers, the output follower removed, and the central 80% of the control range set to 0.44 to 0.74 V, where every device of vcobias stays at least 57 mV out of triode and I0 moves at most 1.2% at every corner.
     - the vcobias bench's headroom_mv and i0_droop_pct with the rows vcobias_headroom and vcobias_i0_droop at every corner; period_linearity at ss_hot and at its bcs crossing (doc/runs.md)
     - yes: vcobias bench and rows in CI; the crossing run outside CI
   * - R23
     - With the I0 sources fingered the stack of sink, follower, pair and I0 source leaves about 0.36 V of input at one corner, less over the corners, and the bias gave 7.8 to 9.5 ps of the jitter estimate, which only a converter at three times its current brought under 9 ps.
     - blocker
     - The central 80% of the control range is as wide as the stack holds with 50 mV on every device at every corner, 0.44 to 0.74 V, and the pump range, vmon's thresholds and the filter follow it. I0 runs at about four times the first cut in 10 µm fingers and the output stage at 68 units; vcobias draws 3.25 mW at tt against its 2.5 mW budget (signoff/pending, vcobias_power).
     - the vcobias bench's headroom and droop rows; the jitter rows at every corner, ss_hot at 125 °C among them (the model bench's runs of tt and ff_cold at 125 °C serve relock_125 alone and give no jitter estimate); the model's print of the bias's five largest devices
     - yes: vcobias and model benches in CI
   * - R18
     - ck_ref passed a flip-flop and ck_fb only a buffer, so with the ports aligned the reference reached its detector flip-flop 95 to 189 ps late, up and dn differed by about 0.1 ns, and the lock and static-phase-error rows, read inside the detector, hid that offset.
     - major
     - The feedback reaches its detector flip-flop through a copy of the reference's launch flip-flop and its clear, the up gate pair's PMOS is doubled so up and dn pulses match, and every phase error is read at ref_clk and fb_clk.
     - the pfd_late bench's width_difference_ps with the row pump_width_match (20 ps) at every corner; static_phase_error (pfdcp, 20 samples) and the loop bench's lock rows read at the ports; the restart runs (benches/restart.sh, in the model bench)
     - yes: all in CI
   * - R19
     - Band tracking rescaled the other levels from their already rounded codes, so a level with 7 + c under half of 7 + b never moved and others overshot, and the warm-up case used the typical drift, which never raised a flag.
     - major
     - Each level holds the logarithm of its leg count in fixed point, and every move of the active level adds the log of its exact ratio from one table; the steps telescope, so each level carries its calibrated count times the cumulative ratio since its own search; a level searched again starts from its new code; no move passes band 0 or 31, which sets the level's bit in the ENDS register.
     - rtl.rescale (a table of moves up and down with codes worked by hand, codes 0 and 31, a low level under a high active level, a level searched again midway); the logic bench's warm_up at 0.2%/K, which checks every moved code against the cumulative ratio
     - yes: both in CI
   * - R20
     - A standby exit with a band move pending moved the band, and relocked in about 1.5 µs against 1 µs.
     - major
     - A standby exit to the same level restarts on the kept band and vctrl, and the move waits for the next level change or lost lock.
     - the relock row, whose model run now includes every level with vhi and with vlo up; the logic bench's standby_pending, which also checks that the band is kept
     - yes: both in CI
   * - R21
     - The request-timing case never sampled a mixed code and passed with the two-equal-samples rule removed.
     - major
     - The case changes 3 to 4, 4 to 3 (high bit first) and 1 to 6, whose midway codes are valid and distinct, with the first bit 0.1 to 1.3 ns before a reference edge in 0.1 ns steps, and fails if no edge samples a mixed code.
     - the logic bench's request_timing; tests/faults/request_single_sample.patch, a copy without the rule, run once (doc/runs.md)
     - yes: the case in CI; the planted copy run once outside CI
   * - R22
     - A supply step of a few mV drops lock through the ring's supply pushing, and clk_en, which followed lock, stopped the tile's clock.
     - major
     - Once lock is asserted clk_en stays high while the 16-cycle divider count stays inside 15 to 17 and no search, restart or standby runs, so a phase excursion lowers lock but not the clock.
     - the model bench's supply-step case (10, 30 and 60 mV down and up at every level, with and without vhi up, at every corner), whose largest step without an interruption is printed; the logic bench's phase_excursion
     - yes: both in CI
   * - R24
     - With a flag up a lost lock moved the band at once with the clock stopped for about 1.5 µs, and at band 0 or 31 the restart repeated on the same band.
     - major
     - With a flag up the clock keeps running after a lost lock while the count stays in its window; the move is made, with clk_en low, when the count leaves the window or lock stays away for 64 reference cycles, once a lost lock; a level at band 0 or 31 is held there with its ENDS bit set and no restart.
     - the supply-step case with vhi up; the logic bench's end_band_held (level 6 on band 31 with vhi up, a reference hit and a level change)
     - yes: both in CI
   * - R25
     - A gate that follows the count chatters when the count alternates 17 and 18, and a window taken from the lock tolerance register widens with it.
     - major
     - The window is fixed at 15 to 17; clk_en falls when the count leaves it and rises only on the edge that asserts lock again, which needs 16 cycles in a row with late low and the count in range. A late limit of 0, which would drop lock on every cycle, is stored as 1.
     - the logic bench's count_alternating (clk_en falls once and stays low), late_limit_zero, and the check in every case that clk_en rises only with lock; the supply-step case's single-period overspeed both ways
     - yes: all in CI
   * - R26
     - The level-change row never ran with a band move pending, where the new level starts one band step off on the kept vctrl.
     - major
     - The level-change row is run for every adjacent step with a move pending each way. After a move down the pump is steered up during the stop, by cp_en with the ring stopped, for a count of cycles taken from the level's leg counts before and after the rescale. A move up is not steered, since with the ring stopped the detector can only pump up and the preset switch pulls vctrl down no faster than the loop (Controller notes, Band tracking).
     - the level-change row at every corner, whose model run includes every step with vhi and with vlo up; the logic bench's level_change_pending, which also counts the steering cycles
     - yes: both in CI; steering after a move up is not built and is listed in signoff/pending
   * - R27
     - The feedback's matching flip-flop moves the restart skew by its clock-to-Q, to about +339 ps at ss_hot with a first pulse of about 1.08 ns.
     - major
     - ring_en and div_sync are retimed on retime_clk, from a Schmitt copy in refbuf that leads ref_clk by 137 to 266 ps over the corners and tracks gate delay; the restart deck at ss, −40 °C, 1.14 V, wcs gets its operating point by noopiter.
     - the restart runs' restart_skew and restart_first_pulse rows at every corner in CI, printed by the model bench, which runs benches/restart.sh over every level; the same script at the four crossings (doc/runs.md)
     - yes: restart runs in CI; crossings run once outside CI
   * - R28
     - clk_en comes from the reference domain straight to the clock gate's latch, and falls while the ring is off frequency, so its edge can meet the latch as it closes.
     - major
     - clk_en passes two kit flip-flops clocked by the rising edge of the gate's clock, so it changes only while the latch is shut.
     - the gate bench, which sweeps clk_en's edge over 20 points of the ring period at 300 and 600 MHz at every corner, with the row gate_pulse (no pulse under 45% of a period)
     - yes, with a limit: the 20 points lie 83 ps apart at 600 MHz, far wider than the latch's closing window, and the bench also passed on the outbuf before the change (48.37% at tt), so it shows full pulses at every swept phase but cannot show the hazard gone
   * - R29
     - The lock rows' settling run was the C++ model, not an ngspice run, and benches/loop_behavioural.sp was stale (a 4-bit band, fixed parameters, every block behavioural).
     - minor
     - The settling run is an ngspice run with the ring, vcobias and divider behavioural, fitted by the loop bench's own block runs at its corner, and refbuf, pfd, cp, lpf, biasref and vmon on transistors, 150 reference cycles from a 2.5 ns error; lock_error is read over its last 20 cycles. The transistor phase-step run, started in lock, gives the count, the sign of the correction, the frequency error and the power before its step, and the separate lock run is gone.
     - the loop bench at every corner, with the row lock_settling (at least 10 cycles under 50 ps at the ports at the run's end); `make loop-behavioural` at tt
     - yes: loop bench in CI
   * - R30
     - The first sign-off budgets lay under what the kept runs cost: pfdcp's 63 closed loops alone took 2,763 s against 1,600 s, and the whole run about 27,700 s against 16,800 s.
     - blocker
     - Budgets set from those floors with a named cut for each, about 25,000 s of ngspice CPU and 60 minutes in all with every command under half its time-out; relock holds ss_hot on its plain model run and relock_125 holds tt and ff_cold at 125 °C, so no model run is made twice.
     - the CPU table by bench and corner and the wall time of each CI run (`make cpu-table`, printed by .ci/run), recorded in doc/runs.md
     - yes, with misses: the CI run of revision cbaa9ff (doc/runs.md) took 66.0 minutes and 26 851 s of ngspice CPU, with the loop and model benches over their budgets (signoff/pending, ci_time)
   * - R31
     - The wall-time target left out the flow, which holds two threads for 18 to 25 minutes, and the fault phase, which runs after every row two at a time.
     - major
     - The loop, the flow and the model lead the limits file, the project's own rows follow longest first, the wall time counts the flow and the faults, and each fault is aimed at a short row.
     - the same CI record, with the longest chain named
     - yes: the same record, with the longest chain
   * - R32
     - Bands 0 and 31 alone can't stand for the worst band's linearity (the worst band is 29, 3 and 29 at tt, ss_hot and ff_cold), so a row named for it would print up to 0.30 points low.
     - major
     - The drawn block's configuration holds range_low and range_high, which depend on bands 0 and 31 alone; rintile holds every band's linearity and overlap on the same extraction.
     - rintile_vco's range rows from `benches/vco.sh range`, and rintile's period_linearity and band_overlap at every corner
     - yes: both in CI
   * - R33
     - Withdrawn. A cure that lifts every band at cold would take band 0 at ff_cold past 270 MHz, but the range miss at ss_cold that it answered came from an unsettled tuning curve (R35), and a held run gives band 31 about 782 MHz there.
     - withdrawn
     - None needed. The margins of 660 and 270 MHz, and 30 mV under vhi at ss_cold, stay in the plan for any later change that lifts every band at cold.
     - the crossings' record from settled points
     - no: the crossings are not yet run from settled points
   * - R34
     - vcobias.pole_hz is written only by the noise bench, and the loop gain can't be formed without it, so a short bench can't print a loop row; a 60° phase-margin row would fail with no fault (57.5° at tt, 52.3° at ss_hot).
     - minor
     - The plant bench keeps the bias-pole AC run of the noise bench, reads the plant without noise terms (`rtmodel loop`), and holds loop_bandwidth to 1.3 to 2.6 MHz over every level, with the phase margin printed and not held. The filter fault is aimed at loop_bandwidth.
     - the plant bench at every corner, and tests/faults/filter_resistor_decade.patch caught by loop_bandwidth
     - yes: the plant bench at every corner in CI, and the filter fault caught by loop_bandwidth there
   * - noise
     - vbp's gain was read unsettled, at 41%; settled, jitter reached 13.5 ps at ss_hot.
     - major
     - Settled step runs; transmission-gate p-switches; 32-unit output stage.
     - noise_gain_match and jitter, every corner
     - yes: in CI

Lesser notes of the third round
-------------------------------

The third review of the landed design also left five lesser notes for the designers, without item numbers. Each of their points is listed here with its state in the tree. The Loop model and logic bench notes, section Jitter, list the sources that the model's jitter holds.

.. list-table::
   :header-rows: 1
   :widths: 26 38 24 12

   * - Note
     - Fix or state
     - Covered by
     - Exists
   * - The model's jitter omits the divider, the retime flip-flops, refbuf and outbuf (about 1 ps).
     - Mended in revision 9dac193. benches/edges.sh measures the edge time noise of refbuf, one launch flip-flop of the detector, the divider and outbuf by charge kicks and held .noise, as the ring is measured, and the estimate adds the first three through the loop's low-pass (the launch flip-flop twice, once for each input) and outbuf directly. The retime flip-flops of ring_en and div_sync hold a steady output in lock, so they move no edge and are not a source.
     - the model bench's edge run at every corner, its summary's print of each source, and the analysis tests of the outbuf and launch terms
     - yes
   * - The model scales the pump's flicker by its duty, not by the duty squared.
     - Mended in revision 9dac193. The pump's white density is multiplied by the duty and its flicker density by the duty squared, in the estimate and in the seeded time-domain run.
     - the analysis test of the pump's two terms against the duty
     - yes
   * - The model takes the hold leakage from the pump and the filter alone.
     - Mended in revision 9dac193. The model bench's leakage deck gives vctrl to the pump (its switches, hold buffer input and preset switch), the filter, vmon and vcobias's follower gate through a probe each, with the pump open, and the plant holds the four currents. The model takes their sum into vctrl with the pump open or closed, the static phase error balances it, and the ibias source uses it as the net pump current.
     - the model bench's leakage deck at every corner, the summary's print of the four currents, the plant tests that refuse a plant without any of them, and the analysis test of the static error's shift
     - yes
   * - The model leaves out vcobias's pole near 80 MHz, worth 1.2 to 1.8° of margin.
     - Mended in revision 9dac193. The noise bench fits one pole to the phase from vctrl to the ring's frequency in an AC run of vcobias loaded by the stopped ring, and the loop gain, the bandwidth, the phase margin and the jitter estimate hold it. The fitted pole lies far lower than the note's estimate (21.0 MHz at tt and 12.7 MHz at ss_hot in the model bench at revision 9dac193), and with it the plan's 60° of phase margin is missed at tt and ss_hot.
     - the model bench's noise run at every corner and the summary's print of the pole; the analysis test of the margin the pole takes; phase_margin in signoff/pending
     - yes
   * - The plant file is always labelled schematic.
     - Mended in revision 3b191da. benches/model.sh names the extracted blocks, read from the netlist's comment lines that mark them, in a comment at the head of the plant, and model/plant_tt.txt reads "vcobias and ring extracted, the other blocks schematic".
     - every plant that the model and loop benches write
     - yes
   * - The committed tt plant of the logic bench predates the last block changes.
     - Mended in revision 3b191da, which wrote model/plant_tt.txt again by `make plant` with the ring and vcobias extracted, and written again from the model bench at tt once the plant gained its leakage, edge and pole keys. Nothing checks the file against the blocks, so it must be remade by `make plant` after a block change.
     - the logic bench on that plant (21 cases, Runs outside CI, section 'Controller band tracking, output gating and moves pending')
     - yes
   * - The pfdcp bench holds Kvco and vctrl from the old schematic as constants.
     - Mended in revision cee4e7c. benches/pfdcp.sh runs the extracted ring and vcobias at its own corner, fits the band law at codes 8, 18 and 28 and the 600 MHz band's line at 50 mV either side of 0.59 V, and takes Kvco and the 600 MHz vctrl from that line. The first feedback edge no longer comes from a table of corners.
     - the pfdcp bench at every corner, which prints kvco_mhz_per_v and vctrl_600_v with static_phase_error and reference_spur
     - yes
   * - The ring-stop bench predates the drawn ring and uses an ideal vmid.
     - Mended in revision e0e9a97. benches/ring_stop.toml includes signoff/rintile.toml, so the bench runs the merged extraction of the ring and vcobias, and vmid comes from biasref loaded by the pump's input diode (benches/vco/bias_biasref.sp).
     - `make ring-stop`, run at revision e0e9a97 at the three corners, narrowest pulse 737.3 to 797.2 ps (Runs outside CI, section 'Ring stop (R6)')
     - yes, outside CI; not run since outbuf gained its clk_en retime flip-flops and a wider XMBP in revision cee4e7c
   * - `make loop-behavioural` fails.
     - Mended. Revision cee4e7c removed the stale deck and made the target the loop bench's settling run at tt (LOOP_SETTLE_ONLY=1). The target now builds the model first, and since signoff sim ends with an error when the step runs' rows are not measured, it is judged by the lock and lock_settling rows that the settling run prints.
     - the settling run inside the loop bench (lock_settling); a run of the target (Runs outside CI, section 'Settling run target')
     - yes
   * - Writing 0 to the late limit chops clk_out.
     - Mended in revision 3b191da. A LOCKCFG write of 0 is stored as 1 (rtl/rintile_regs.sv), and once lock is asserted clk_en follows the count window, not lock (R25).
     - the logic bench's late_limit_zero, which reads 0x11 back after a write of 0x10 and holds clk_out at levels 0 and 6 for 10 µs
     - yes: in CI
   * - reset_mid_run compares ten periods after reset, so it can't see that reset acts at once.
     - Mended in revision 3b191da. The case compares the controller's outputs with their reset state at the first reference edge after rst_n falls, with lock, ready and cal_err low there, and then checks that the ring has stopped three periods later (model/rtlogic.cpp).
     - the logic bench's reset_mid_run
     - yes: in CI
   * - lock rises one cycle before clk_en on the direct path to the run state.
     - Mended in revision 3b191da. On the direct path from the level choice to the running state, clk_en is set from the count window on the edge that enters that state, the first edge on which lock is shown (rtl/rintile_seq.sv, rtl/rintile_ctrl.sv).
     - the check in every logic bench case that lock never rises with clk_en low and clk_en rises only on the edge that asserts lock (model/scenario.cpp); request_timing, count_alternating and reset_mid_run failed it before the fix
     - yes: in CI
   * - merge_parallel.py keys devices without their subcircuit.
     - Mended in revision cee4e7c. scripts/merge_parallel.py keys a device by its enclosing subcircuits, model, gate, bulk, unordered drain and source and its other parameters.
     - the test merge.subcircuits (tests/merge_parallel_test.py), part of `make test`
     - yes
   * - merge_parallel.py averages junction values over the instances that carry them.
     - Mended in revision cee4e7c. Each of ad, as, pd and ps is summed over the merged fingers, with drain and source swapped for a finger drawn the other way, and divided by m, a finger without the value counting as zero, so m times the value gives the total.
     - the tests merge.no_junction and merge.known, which compare the totals before and after the merge
     - yes
   * - The hold buffer tracks vctrl within 2.6 to 2.9 mV at ss_hot, against the 2 mV of its comment.
     - Mended in the comment, which circuits/cp.sp now gives from a run at ss_hot over 0.44 to 0.74 V: hold within 0.9 mV of vctrl with both branches idle and within 3.5 mV while one branch pulses. The devices are unchanged.
     - the cp_current bench's deck at ss_hot with the hold node saved (Runs outside CI, section 'Hold buffer tracking')
     - run once outside CI; no bench prints the tracking
