# Controller

The controller is not built yet. This note holds the rules that its RTL, its logic bench and the loop model must follow, so that the cases found in the reviews of the plan are designed in from the start. The controller runs from ref_clk, and its outputs to the analog blocks are band[3:0], ndiv[3:0], ring_en, div_sync, cp_en, preset and clk_en.

## Sequencing
- After reset the bias is given 10 µs. The ring is then started with vctrl preset to vmid and the pump open, and the band search runs for every level.
- The divider output clocks a 6-bit Gray counter. It carries at most 9 counts a reference cycle into the reference domain through a two-stage synchroniser, where a 12-bit accumulator is compared with 64 over 64 reference cycles. A 6-bit count wraps at its own target, so it is never compared directly.
- The search tests bands 0 and 15 as well as the bands between. Each level is then closed and must lock within 8 µs. A level that does not is tried at the neighbouring band and is then marked invalid, with cal_err set.
- Lock is asserted after 16 consecutive reference cycles with late low and 15 to 17 divider edges in the last 16 reference cycles. It is dropped after 4 late cycles in 16 or a count outside 15 to 17, and it is held low whenever the pump is open.
- ring_en and div_sync are retimed by kit flip-flops clocked by ref_clk beside the ring and the divider, and the reference reaches the detector through a matching flip-flop. On standby exit and on a level change the detector leaves reset and the pump closes on the falling edge of ref_clk that follows the restart.

## Output gating
clk_en stays low from every loss of lock, band search or ring stop until lock is asserted again. A band search tests band 15 at vmid, which on a fast die runs near twice the highest level's frequency, and a level change can restart above its target, so the tile must never see those cycles. The clock gate (sg13g2_lgcp_1) keeps the gated clock free of runt pulses. The logic bench fails on any clk_out period shorter than the requested level allows.

## Drift of the stored codes
The band of a fixed code drifts by about 0.2 %/K after calibration, and the control range corrects only about ±20 %. The controller therefore tracks the control voltage of the locked level and shifts the band codes of all seven levels together when it leaves the central part of the range. A level that fails to lock within its time after a level change is searched again. The model has a case calibrated at −40 °C and changed to an adjacent level at 125 °C.

## Asynchronous requests
level_req[2:0] and standby_req come from the tile's voltage and frequency controller, which runs on the tile's clock, so both are asynchronous to ref_clk. Each bit passes a two-stage synchroniser, a level is accepted only after two equal samples in a row, and level 7 is ignored. The logic bench sweeps the timing of a request against ref_clk.

## Lock window
late is set by a kit flip-flop clocked by up or dn delayed by the lock window. The detector's up or dn pulse lasts for the phase error plus the reset overlap of 0.4 to 0.6 ns, so the delay is 1 ns plus that overlap, and late switches at 1 ns of phase error. The pfd bench measures the switching point for both signs at each corner, and the model takes its lock window from that figure.
