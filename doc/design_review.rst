Design review
=============

The plan was reviewed against the specification before design work, by reviewers who had no part in it, working concrete cases by hand calculation. Every fault found is listed here with its fix and the test or run that covers it. A second review of the plan added the cases S1 to S4. "Exists" says whether the covering test or run is in the project now.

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
     - schematic only; extracted and crossings not yet
   * - R2
     - A 6-bit count of 64 divider edges reads 0, so the band search calls every band slow and ends at band 15 with cal_err low.
     - blocker
     - The Gray counter only carries counts across the domains; a 12-bit accumulator is compared with 64.
     - logic bench cases across the corner and layout range; a count test at 63, 64, 65 and 128 edges
     - no (controller not built)
   * - R3
     - On standby exit the pump closes on the reference edge that the detector must see, so the first compared edges give an 18 ns pulse of the wrong sign, and the restart path adds up to 2.1 ns of skew.
     - blocker
     - ring_en and div_sync retimed by kit flip-flops clocked by ref_clk, the reference through a matching flip-flop, detector released on the following falling edge, skew under 0.4 ns and fitted into the model.
     - a restart bench at each corner; model relock at 125 °C at every level
     - retime flip-flops built; a hand run shows −454 ps at ff_cold, 300 MHz (doc/runs.md); bench and model not yet
   * - R4
     - Measured only at vmid, a level just out of reach gives the same search trace as one just within reach.
     - major
     - Bands 0 and 15 are tried, every level must lock within 8 µs, a failing level is tried at the neighbouring band and then marked invalid with cal_err.
     - logic bench cases at 20 and 22 MHz a unit (level 6) and 43 and 45 (level 0)
     - no (controller not built)
   * - R5
     - With the detector held, late keeps its last value, so lock stays asserted through standby and can assert during the search.
     - major
     - late is cleared while the detector is held, lock is held low whenever the pump is open, and the count window is 15 to 17.
     - logic bench checks through calibration and standby; a case 0.5% off frequency with late stuck low
     - late clearing built in pfd; logic bench not yet
   * - R6
     - An asynchronous ring stop leaves a pulse of 0 to 833 ps at clk_out.
     - major
     - The ring stops only while the gated stage's output is high, and clk_out passes the kit's clock gate.
     - ring stop bench (20 phases at 300 and 600 MHz, each corner, narrowest clk_out pulse); the same with rst_n
     - ring stop bench yes (run by hand); rst_n case not yet
   * - R7
     - The loop table did not add up: tt came out at 1.4 MHz and the bounds at 3.7 MHz and 47°.
     - major
     - Icp 25 µA ±25%, Kvco 0.36 to 0.51 GHz/V, R 14 kΩ, C1 40 pF, C2 1.2 pF; the model prints bandwidth and phase margin per level and corner.
     - Kvco figure of the vco bench; the model's print; model agreement at ff_cold
     - Kvco yes; model not yet
   * - R8
     - A beta-multiplier I0 drifts the reciprocal law off its linear point, from 0.5% to 4.4% of 1/I linearity over corners.
     - major
     - I0 from a replica of the output stage; a level that loses lock is searched again.
     - period linearity at ss_hot and ff_cold; a vcobias 1/I bench; a fixed-code sweep from −40 to 125 °C; a logic bench drift case
     - period linearity yes; the rest not yet
   * - R9
     - The bias's noise moves every stage at once and was left out; with 50 µA branches jitter reached 11.6 ps at ss_hot before divider and buffers.
     - major
     - Jitter budgeted at the worst corner, vcobias output branches of at least 250 µA in long devices, the bias's current noise in the model, the figure printed by source.
     - the jitter row at every corner with its breakdown; a vcobias .noise bench on the starving current
     - no (model not built); branch current built
   * - R10
     - About 730 instances at up to 220k steps gave 20 to 44 minutes a corner.
     - major
     - The kit device's own ng and m keep the loop small, it starts near lock and saves only measured nodes, and a corner over 30 minutes uses the two-run form.
     - run times in the sign-off report for each bench and corner; the loop's CPU time (doc/runs.md); a make target printing the loop's step counts at ss_hot
     - run times yes; step-count target not yet
   * - S1
     - After loss of lock on a fast die the search runs band 15 at vmid, near 1150 MHz, and full pulses reach the tile's logic built for 600 MHz.
     - major
     - clk_en stays low from every loss of lock, search or ring stop until lock is asserted.
     - logic bench check on every clk_out period against the requested level
     - no (controller not built)
   * - S2
     - Calibrated cold and run hot, the codes of the unused levels go 33% stale, so a level change sticks at the end of the control range.
     - major
     - The locked level's vctrl is tracked and all seven codes shift with it; a level that fails to lock is searched again.
     - model case calibrated at −40 °C and changed at 125 °C
     - no (controller and model not built)
   * - S3
     - level_req changes three bits at once, and an unsynchronised sample can read 111 (N = 13) or 000.
     - major
     - Every request bit is synchronised, a level is accepted after two equal samples, and level 7 is ignored.
     - logic bench sweep of the request timing against ref_clk
     - no (controller not built)
   * - S4
     - late samples up or dn 1 ns after it rises, but the pulse includes the reset overlap, so the lock window is about half the stated 1 ns.
     - major
     - The lock-window delay is 1 ns plus the reset overlap; the switching point is measured for both signs at each corner and used by the model.
     - pfd late bench at each corner, with the project's rows lock_window_lead and lock_window_lag and a planted fault; the model's lock window
     - pfd bench and rows yes; model not yet
