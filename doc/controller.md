# Controller

The controller (rtl/, top module rintile_ctrl) calibrates the oscillator bands at start-up, closes the loop at the level that the tile asks for, moves the tile between levels and parks it in standby. It runs from ref_clk. It sees the loop only through fb_clk, late and the two vmon flags (vhi, vlo), and never reads vctrl. Level L runs with N = 6 + L, so 300 + 50 L MHz.

| File | Module | Function |
|---|---|---|
| rintile_ctrl.sv | rintile_ctrl | top: wiring, the falling-edge cp_en flip-flop, lock and status |
| rintile_seq.sv | rintile_seq | sequencer: bias wait, band search, lock trials, restarts, standby, band tracking, band table |
| rintile_lock_detect.sv | rintile_lock_detect | lock detector |
| rintile_gray_counter.sv | rintile_gray_counter | 6-bit Gray counter on fb_clk, the only logic outside the ref_clk domain |
| rintile_edge_counter.sv | rintile_edge_counter | Gray count synchronised into ref_clk, divider edges per reference cycle |
| rintile_request.sv | rintile_request | level_req and standby_req synchronised and accepted |
| rintile_rescale.sv | rintile_rescale | band code of another level after a band move |
| rintile_leg_log.sv | rintile_leg_log | base-2 logarithm of a leg count, from a table |
| rintile_fixed_pkg.sv | rintile_fixed_pkg (package) | base-2 logarithm rounded to 3.12 fixed point, for the tables of the leg-count logarithm and the rescale |
| rintile_regs.sv | rintile_regs | register block |
| rintile_sync.sv, rintile_reset_sync.sv | | two-stage synchroniser, reset synchroniser |

Every tool reads rtl/*.sv in name order. The package's name sorts ahead of rintile_leg_log.sv and rintile_rescale.sv, which import it, so it is read before them.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | 50 MHz reference from refbuf. Every flip-flop but the Gray counter runs on its rising edge, and cp_en on its falling edge. |
| rst_n | in | asynchronous reset, released through a reset synchroniser (two flip-flops) |
| fb_clk | in | divider output, clocks the Gray counter |
| late | in | lock-window flag of the pfd, asynchronous |
| vhi, vlo | in | vmon flags, vctrl above 0.583 or below 0.40 of vdd (0.70 and 0.48 V at 1.2 V), asynchronous |
| level_req[2:0], standby_req | in | requests from a clock that runs in standby. Level 7 is ignored. |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register writes |
| reg_rdata[7:0] | out | register reads, a combinational function of reg_addr and the registers |
| lock | out | the loop is locked at the level in force |
| ready | out | calibration has ended |
| cal_err | out | a level was marked invalid |
| band[4:0] | out | band code, 7 + band half-unit legs |
| ndiv[3:0] | out | divide ratio 6 to 12 in binary |
| ring_en, div_sync | out | ring and divider enable, the same flip-flop, retimed beside the ring on the rising edge of ref_clk |
| cp_en | out | pump closed and detector out of reset, from a falling-edge flip-flop |
| preset | out | vctrl switched to vmid |
| clk_en | out | enable of the output clock gate |

After reset the outputs are band 0, ndiv 6, preset high, and every other output low. The reset state is entered asynchronously, so an rst_n pulse in the middle of a run stops the ring and gates clk_out at once.

## Divider edges

fb_clk clocks a 6-bit Gray counter, which passes a two-stage synchroniser into the ref_clk domain. There it is turned into binary, and the difference from the previous cycle gives the divider edges of that cycle. The difference wraps at 64, which is harmless because no more than 9 edges arrive in a cycle. The 64-cycle search window is summed into a 12-bit count, because a 6-bit count reads 64 edges (the target) as 0.

The Gray counter's reset comes straight from the reset synchroniser in the ref_clk domain, with no second synchroniser on fb_clk. Its release is safe because fb_clk is then held low: the synchronised reset keeps ring_en and div_sync low for at least two ref_clk edges, and the divider holds fb_clk low until div_sync rises. The flow's constraints declare the two clocks asynchronous, so this release is not timed, and the reset test, which runs fb_clk through the release, does not show the case.

The edge figure of a cycle lags the divider by three reference edges: the fb_clk edges between ref_clk edges j − 1 and j appear in the figure registered at edge j + 2. Near lock the Gray counter changes close to a ref_clk edge, so a sample can read either value. Any figure summed over a window is therefore exact to one edge.

## Start-up calibration

After reset the controller waits 500 reference cycles (10 µs) with the ring stopped and preset high, so the bias and vctrl settle. It then starts the ring and searches every level from 0 to 6 in turn, with the pump open and preset held high, so every trial runs at vmid.

A trial sets a band and waits 7 cycles, then counts divider edges over 64 cycles. The count starts 4 cycles after the band or ndiv change, because the other three cycles are the count's own latency. A trial takes 72 cycles (1.44 µs). The search at one level runs as follows:
- Band 0 is tried first. If it gives 64 edges or more, band 0 is kept.
- Band 31 is tried next. If it gives 64 edges or fewer, band 31 is kept.
- Otherwise a binary search runs between the slow and the fast end, starting at band 15. A count of exactly 64 ends it. When the slow and fast bands are adjacent, the one whose count is nearer 64 is kept, the slower on a tie.

A level takes at most 7 trials (10.1 µs), so the search of all seven levels ends about 80 µs after reset. For each level we also keep whether its band ran below the target, which sets the direction of a retry.

Then every level is closed in turn, from level 0 to 6, with the restart described below, and must assert lock within 400 cycles (8 µs) of the pump closing. The first level starts from vmid and each later level keeps vctrl from the one before. A level that fails is tried once more at the neighbouring band toward the target, after vctrl has been preset to vmid for 256 cycles. The direction is up when vhi is set, down when vlo is set, and otherwise taken from the search. A level that fails again, or has no neighbour in that direction, is marked invalid and cal_err is set. The next level is then preset to vmid before it starts.

When the last level has been tried, the level in force is chosen as the highest valid level at or below the requested one, and ready is set on that edge. If that level is the one whose trial has just locked, it stays in force, and lock and ready rise together. A request made when ready rises therefore meets a lock that is already asserted, not one that rises after it for the calibration's level. When there is no valid level, no level is put in force: the ring stays stopped and the controller waits for a request for a valid level. lock is held low through the whole calibration, including the lock trials, and clk_en stays low.

## Lock detector

The detector runs only while the pump is closed. All its history is cleared while the pump is open. Its rules, with the settings of the LOCKCFG register at their reset values, are these:
- lock is asserted after 16 consecutive cycles in which late was low and the edges of the last 16 cycles numbered 15 to 17;
- lock is dropped when late was high in 4 of the last 16 cycles, or when the edges of the last 16 cycles fall outside 15 to 17.

late and the edge count are taken from registered history, so lock follows a late sample by one cycle after its synchroniser. The lock output is shown only for the level in force while the sequencer runs it, so it is low during calibration, every restart and standby. Note that the edge window resolves only one edge in 16. A closed loop that runs 0.5% off frequency is therefore seen through late alone. While the pump is open, lock is low whatever late and the count say.

## Restart, standby and level change

ring_en and div_sync are retimed beside the ring on the next rising edge of ref_clk, so a ring enabled by the controller at edge k starts at edge k + 1. The pump therefore closes on the falling edge of ref_clk after edge k + 1, so that the first compared edges are the reference edge k + 2 and the first feedback edge. Every stop and restart runs the same sequence, counted from the edge e at which the sequencer decides.

| Edge | Action |
|---|---|
| e | clk_en and lock low |
| e + 1 | pump opens, cp_en falls at e + 1.5 |
| e + 2 | ring_en and div_sync low |
| e + 3 | standby parks here. A band move, when due, adds 8 cycles from here, or k + 2 when the pump is steered for k cycles and that is longer (1 when the code is already at 0 or 31). |
| e + 4 | band, ndiv and preset applied, level in force updated |
| e + 5 | ring_en and div_sync high (edge k), or 256 cycles later when vctrl is preset first |
| e + 6 | cp_en rises at e + 6.5 (k + 1.5) |

The ring stays stopped for three cycles, and band and ndiv change one cycle before it starts, while the ring is stopped.

Standby entry follows the sequence up to e + 3 and parks with band, ndiv and vctrl held. Exit restarts the level in force on its kept band, or the requested level if it is valid and has changed in the meantime. A level change restarts at the new level with its band and keeps vctrl. Neither presets vctrl. A request that changes between edges j − 1 and j is accepted at edge j + 3 (j + 4 when the first synchroniser stage misses it at j), and the sequencer acts at e = j + 4. The pump then closes at j + 10.5 when no band move is due.

Requests wait while a calibration or a search runs, and are taken when it has ended. Standby has priority over a level change, and a recalibration (CONTROL bit 0) over both.

## Band tracking

While the level in force is locked, the controller keeps the state of vhi and vlo of the last locked cycle. vhi means that vctrl is high, so the band is too slow and moves one code up. vlo moves it one code down. The move is made:
- at the next level change, before the new band is applied, including a standby exit to another level;
- after a lost lock, when a flag is up or was up in the last locked cycle, and either the edge count of the last 16 cycles leaves 15 to 17 or lock has stayed away for 64 cycles. The level is then restarted at the moved band, keeping vctrl, with clk_en low. One move is made a lost lock.

A standby exit to the same level restarts on the kept band and vctrl, and a move still pending waits, because a moved band costs the relock. A level whose move would pass band 0 or 31 stays where it is and its bit in ENDS is set. A lost lock then makes no restart for the move.

Each level holds the base-2 logarithm of its leg count 7 + c, 7 being the ring's fixed half-unit legs, in 15 bits with 12 fraction bits. When the active level moves from code b to b', log2(7 + b') − log2(7 + b) is added to every other valid level, both terms from one table built at elaboration, and the level's code becomes the count that its logarithm rounds to, less 7, held to 0 to 31: the code c for which log2(7 + c − 0.5) ≤ x < log2(7 + c + 0.5). A code held at an end sets that level's ENDS bit. The steps of a run of moves telescope, so each level holds log2 of its calibrated count times the cumulative ratio of the active level's moves since its own search, to within the rounding of three table entries (about 3e-4 of a leg count). A low level under a high active level therefore moves as often as the ratio asks, and a level searched again starts from its new code. The rescale walks the seven entries one a cycle, starting with the level to be started.

A lost lock with both flags down waits for the loop to pull in again, and lock re-asserts by itself. If lock has not returned 400 cycles (8 µs) after it was lost or after the restart, that is when a moved band still fails, when a level at an end fails or when the loop fails with both flags down, the level is searched again. That search presets vctrl for 256 cycles, runs the trials and the lock trial with its one retry, and marks the level invalid when both fail. The level in force is then chosen again as at the end of calibration.

A move restarts on the kept vctrl, so the level to be started is off by the ratio of its leg counts before and after the rescale, about one band step (5.6% at code 10) when its code changed by one, and not at all when its rounded code stayed. After a move down (vlo, vctrl low) its code is smaller and the new vctrl must be higher. The pump is then steered up during the stop:
- In the first cycle of the rescale walk, the steps k = ⌊62 (log2(7 + c) − log2(7 + c'))⌋ + 1, held to 15, are taken from the level's codes c before and c' after the rescale.
- cp_en is raised for k cycles while the ring and divider are stopped. The detector sees only reference edges, so it pumps up from the first of them for k − 0.5 cycles, and it is reset when cp_en falls.
- The constant 62 is about 0.8 of the pump cycles per octave of frequency on the tt plant (Kvco, the up current and C1 + C2 at vctrl 0.44 V), and under the full figure on each corner plant of the CI run of revision 3b191da (0.6 to 1.0 of it), so the steering takes out most of the step without passing it there.

After a move up (vhi) the new vctrl is lower, and nothing can pull it down during the stop: the detector needs feedback edges to pump down, and the preset switch, through its own 3 kΩ and the 7.8 kΩ zero resistor from 0.70 V toward vmid, removes only about 3 mV a cycle, so one band step would take 10 to 25 cycles, about what the loop takes to remove it. A move up is therefore left to the loop. The level-change figures with moves pending both ways are in the README and doc/runs.md.

## Output gating

clk_en rises on the edge that asserts lock, when the edge count of the last 16 cycles is 15 to 17, and on no other edge. Once high, it stays high while that count stays inside 15 to 17 and no search, restart or standby runs. The window is fixed and does not follow the LOCKCFG tolerance. clk_en falls when the count leaves it, and rises again only when lock is asserted again, which needs 16 cycles in a row with late low and the count in range, so it cannot chatter. A phase excursion that drops lock, as from a supply step, therefore does not stop the tile's clock while the count holds. Because a level change stops the clock before the new level starts, clk_out never runs faster than the faster of the level in force and the requested one by more than 1 in 16 over any 16 reference cycles. Within those cycles a supply step moves single periods by the ring's supply pushing, which the model's supply-step case prints.

A request for an invalid level is refused, and the level in force stays (status bit refused). A refused request is therefore not a requested level in the sense of the rule above. When no level at or below a request is valid and no level is in force, no clock is given.

## Registers

Writes take effect on the rising edge of ref_clk with reg_we high. Reads are combinational. Addresses not listed read 0 and ignore writes.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | CONTROL | read and write | 0: recalibrate (write 1 to start, reads 0). 1: software standby, ORed with standby_req. | 0x00 |
| 0x1 | STATUS | read | 0: lock. 1: ready. 2: cal_err. 3: standby (parked). 4: searching (band search or lock trial). 5: vhi. 6: vlo (both synchronised). 7: refused (the accepted level request names an invalid level, after calibration). | 0x00 |
| 0x2 | LEVEL | read | 2..0: level in force. 3: no level in force. 6..4: accepted level request. | 0x00 |
| 0x3 | LOCKCFG | read and write | 3..0: late cycles in 16 that drop lock. A write of 0 is stored as 1, since 0 would drop lock on every cycle. 5..4: edge tolerance t, so the window is 16 − t to 16 + t. | 0x14 |
| 0x4 | ENDS | read | 6..0: level L is held at band 0 or 31 by band tracking. Cleared by a search of that level or a recalibration. | 0x00 |
| 0x8 + L | BAND L (L = 0 to 6) | read | 7: valid. 4..0: band code. | 0x00 |

A recalibration clears the band table, ENDS, ready and cal_err, and runs the search and the lock trials of every level again, with vctrl preset to vmid for 256 cycles first.

## Timing constants

| Constant | Cycles | Time at 50 MHz |
|---|---|---|
| bias wait after reset | 500 | 10 µs |
| wait after a band or ndiv change in a search | 7 | 140 ns |
| count window | 64 | 1.28 µs |
| preset of vctrl before a search or a retry | 256 | 5.12 µs |
| lock trial, and the wait for a lost lock | 400 | 8 µs |
| wait before a lost lock with a flag up moves the band | 64 | 1.28 µs |
| lock detector window | 16 | 320 ns |
| pump steered up after a move down | 1 to 15 | 20 to 300 ns |

## Checks

| Check | Command | Result |
|---|---|---|
| lint | `verilator --lint-only -Wall rtl/*.sv --top-module rintile_ctrl` | clean, one waiver for the unused bits 7..6 of reg_wdata |
| Icarus | `iverilog -g2012 rtl/*.sv` | compiles without warnings |
| synthesis | `yosys -p "read_slang rtl/*.sv --top rintile_ctrl; synth -top rintile_ctrl; stat"` | 5485 generic cells, 464 flip-flops, no latches; the rescale thresholds and the levels' leg counts are most of the growth from 2813, and the steering about 550 cells |
| reset test | `signoff sim signoff/rintile.toml reset` | unknown_outputs = 0 (limit 0) |

The reset test (benches/reset.sh) runs the RTL in Icarus with every input defined and fb_clk running. It samples all outputs, reg_rdata at every address, after rst_n has been low for five cycles and five cycles after its release, once from power-up and once with rst_n pulsed well into the band search. The behaviour above is checked by the logic bench, which closes the RTL around the loop model.
