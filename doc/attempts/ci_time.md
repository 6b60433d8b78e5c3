# Whole CI run within 30 minutes

The specification aims CI at 30 minutes. The aim is read here as 30 minutes on a machine that runs ngspice 1.5 times slower than this one, that is about 20 minutes on this one with 8 cores. Best figure: 3010 s (50 min) here, about 75 minutes on the slower machine, in the `.ci/run` of revision e0e9a97 (doc/runs.md, section 'CI run of revision e0e9a97'). The three attempts below were made before it, and their best was 3238 s (54 min) in the `.ci/run` of revision 9af37f7 (doc/runs.md, Loop bench and run times).

## Attempt 1: the lock rows in the two-run form

Before: the loop command ran each step 0.25 µs after the pump closed and followed it 1.1 µs, and the lock rows came from the last 20 cycles of the frequency-step run. In the `.ci/run` of that form the loop commands took 28.7, 25.8 and 24.7 minutes (tt, ss_hot, ff_cold), 1878 to 2256 s of ngspice CPU each.

Change: the lock rows take the specification's two-run form. The model settles the loop, and a third transistor run, started in lock from the fitted presets, gives the lock error, the frequency and the power over 20 reference cycles. The step runs stop 0.5 µs after the step, where the model's distance from the transistors peaks (cutting the compared data there moved either agreement figure by less than 0.2 points).

Result: in the `.ci/run` of 379ccc5 the loop commands took 24.3, 23.0 and 17.5 minutes and the whole run 3336 s (56 min); in that of 9af37f7, 20.2, 19.0 and 14.8 minutes and 3238 s (54 min). Each loop command now fits its 60-minute time-out on the slower machine (about 30 minutes), but the whole run barely moved, since the other commands filled the cores that the loop left.

## Attempt 2: shorter windows and looser solver settings

The pfdcp bench's settled window was cut from 20 to 10 reference cycles, with its drift check on the means of the first and last five: about 21 s a run against 38 s, for the plain run and each mismatch sample at each corner. The plain run's static phase error moved from 50.5 to 53.5 ps at tt, 50.9 to 56.4 ps at ss_hot and 33.0 to 34.4 ps at ff_cold, within the spread of the mismatch samples (doc/runs.md, Duty cycle and static phase error).

Simulator options were tried on the tt loop deck alone, one thread each: no maximum step cut its CPU by 10% but moved feedback edges by 500 ps; a 50 ps maximum step cut 15% and moved them 200 ps; reltol = 2e-3 cut 16% and moved them about 20 ps; gear integration and a looser abstol took longer. None was kept, since a 200 ps move of the feedback edge is of the order of the 300 ps lock row itself, and 16% of the loop's CPU is under 4% of the whole run.

## Attempt 3: the extracted ring merged

Magic writes every finger and leg as its own transistor: the extracted ring held 812 instances, and a vco band run took about 90 s of CPU against 37 s on the schematic. `make extracted` merges parallel transistors of one model, gate, bulk, size and drain-source pair into one instance with m, which keeps every capacitance: a band run took 26 to 37 s again. Without it the vco, duty, restart and loop commands, which all hold the ring, would have taken about 2.4 times their CPU, and the vco commands of both configurations, 12.5 to 15.9 minutes under load with the merged netlist, would have come near or past their 30-minute time-out here.

## Analysis

The ngspice CPU of the run of 9af37f7 was 21 240 s: 16 320 s in the spec runs of rintile (loop 4805, model 4175, vco 2514, duty 1903, pfdcp 1446, the rest under 900 each), 2386 s in the drawn block's vco runs, and 2535 s in the faults, most of it the model bench at three corners for the filter fault. Spread perfectly over 8 cores that is 44 minutes here, against 20 needed for the aim. Reaching it needs the CPU cut by more than half, and each large share is set by a row of the specification rather than by the benches' form:

- loop: three transistor runs a corner (the phase and frequency steps that the model's agreement rows compare, and the run in lock for the lock and power rows), each 0.5 µs of a 600 MHz ring with every block on transistors, at three corners;
- model: the block measurements and the noise bench that the model takes its parameters from at each corner, and the runs at 125 °C that the relock row needs;
- vco: 32 bands at 7 points each, which the period linearity, overlap and range rows need on the extracted ring, once for each configuration, since each configuration runs its own benches;
- duty and pfdcp: 20 mismatch samples at three corners, the specification's fixed-seed mismatch run.

So the aim is out of reach with the rows that the specification holds on transistors at three corners, on 8 cores of this machine. Every command stays inside its own time-out with a margin on the slower machine (the vco commands at about 24 of 30 minutes are the thinnest), which is what a landing needs; the whole-run figure stays listed.

## The run of e0e9a97

With vcobias redesigned and the ring re-centred, `.ci/run` on a clean clone of revision e0e9a97 took less wall time and less ngspice CPU than the run of 9af37f7, and its longest commands stayed inside their time-outs on a machine 1.5 times slower (doc/runs.md, section 'CI run of revision e0e9a97'). No bench was shortened for it, and the cause of the lower CPU was not looked into. The aim of 30 minutes on the slower machine is still missed.


## The run of f89a341

With the matched detector, the settling run on ngspice and pfdcp's own ring runs, `.ci/run` on a clean clone of revision f89a341 took far longer, with other work beside it for part of the run, and its ngspice CPU nearly doubled against e0e9a97's (doc/runs.md, section 'CI run of revision f89a341'). The loop's settling run adds a long run at every corner, and pfdcp's ring runs repeat for each of its 20 mismatch samples. Cutting the separate lock run saved less than the settling run costs. Under that load the loop and vco commands still ended inside their time-outs. The aim of 30 minutes on a slower machine is still missed, and a 2-core machine would need hours of ngspice CPU time (the same section).

## Later runs

The CI runs after the best figure grew with the work they check: the settling run of the lock rows, the controller's cases and the model bench's edge runs. The run of revision d49bb20 took 7169 s (119 min), and its loop at tt and model at ff_cold came within 10 and 8 minutes of their time-outs (doc/runs.md, section 'CI run of revision d49bb20'). No fourth attempt was made on this design.

## The run of fa2a3cf

The CI run of revision 8f20b34 passed 120 minutes on CI's machine. The settling run lost its tap loads, which cut its time points by a third, and the edge runs' kicks were halved. `.ci/run` of revision fa2a3cf still took 7113 s (doc/runs.md, section 'CI run of revision fa2a3cf'), since the loop at ff_cold waits for a model run to end and the filter fault's model runs come two at a time at the end. The model bench then took four runs at once, which was not run through a whole `.ci/run`.

## Sign-off cost cuts

The sign-off's cost was cut with every row, corner, mismatch sample and transistor run kept (design review R30 and R31):
- relock holds ss_hot on its plain model run and relock_125 holds tt and ff_cold at 125 °C, so the model bench runs five times, not six;
- the drawn block's configuration holds range_low and range_high from bands 0 and 31 alone (`benches/vco.sh range`, about 73 s of CPU a corner against about 1100 s), and the vco bench runs four bands at a time;
- the filter fault is caught by loop_bandwidth on the plant bench, about 940 s of CPU at three corners against 3861 s for the model bench;
- pfd_late's sweep takes 200 ps steps and a one-cycle refining run, about 150 s a corner against 350 s;
- pfdcp, duty and gate size each sample's ring runs from a first run at its corner, and pfdcp's closed loop starts near its settled phase at reltol = 2e-4;
- the loop and the flow lead, the project's rows follow longest first, and every other bench runs niced.

`.ci/run` on a clean clone of revision cbaa9ff took 66.0 minutes and 26 851 s of ngspice CPU on 8 cores, against 107 minutes and 41 615 s for c45a604 (doc/runs.md, section 'CI run of revision cbaa9ff'). pfdcp (2276 s), duty (1549 s), gate (643 s), the vco bench (3235 s) and the faults (989 s) came inside their budgets. The loop (9320 s against 7000), the model (6383 s against 5500, 1188 to 1445 s a run), the drawn block's vco (257 s against 250) and the other benches (2199 s against 1750, of which the plant bench, new in this round, took 814 s) did not. The loop, model and flow commands ended at 33 to 38 minutes, over half their time-outs (the model 37.2 of 40 minutes). A run with the model niced less (revision d09fafa) took 72.2 minutes, since five model runs then shared the first phase.

### Loop bench: three attempts

The loop bench stays at about 3000 to 3300 s of CPU a corner against the plan's 7000 s for three (doc/runs.md, section 'Bench runs for the sign-off's cost'):
1. The settling run in the phase domain, with trap integration: the divider integrates the fitted frequency of vctrl and makes fb_clk's edge through its output inverter, so no 600 MHz edge is simulated. Trap's long steps jumped over the computed feedback edge, and guide pulses around each edge did not hold the step. Not kept.
2. The same with gear integration: at the default truncation tolerance the settled error stalled at 55 ps for about 1 µs (lock error 65.7 ps against 45.2 ps); at trtol = 2 it read 44.5 ps at tt for about 20% less CPU than the 600 MHz form, and stopped with "timestep too small" on ref_in at 1.39 µs at ff_cold (at 0.2 µs at tt with trtol = 4). Not kept.
3. The frequency step at 0.1 µs, a 0.6 µs run in place of 0.7 µs: model_frequency_step read 22.65% at tt against its 20%, since the loop had not settled from its presets. Not kept.

Analysis: the two transistor step runs hold 1.7 µs of loop at about 1.1 s of CPU a ns, some 1900 s a corner, which the model agreement rows and the lock window need, and the block fits take about 650 s. The settling run in its 600 MHz form takes 600 to 900 s. The plan's 2300 s a corner needs the settling run at about 150 s, which needs a feedback-edge source that sets the simulator's breakpoints, so that trap can be kept, and the cause of ref_in's time step collapsing under gear found.

### Model bench: three attempts

Each model run took 1380 to 1520 s of CPU against 1100 s, 7000 to 7500 s for five:
1. Band-law codes regrouped, the slowest alone first and the later groups sized from the periods measured before them: a code held first is read 25 ns after the ring starts and is still fast at 0.72 V (band 8 2.0% short), which moved every level's Kvco and at tt and 125 °C moved level 0 from band 3 to band 4. Not kept.
2. Fixed-code runs sized from the measured law at 55 time steps a cycle in place of about 74: the preset moved by 0.7 mV and, through the noise bench's vbp sensitivity, the jitter estimate at tt from 8.011 to 8.421 ps. Not kept.
3. Restart runs without their idle reference cycle (73 to 53 ns a level): level 0's skew at tt and 125 °C moved from −68.0 to −14.9 ps, since the skews depend on how long each deck runs before its launch. Not kept.

Analysis: the cuts that hold (the coarse pfd_late without its width run) save about 20 s a run. The rest needs the model bench's readings to settle first (signoff/pending, model_settled_reads): with a throwaway first hold in each band deck, a settled start for the restart runs and a longer read of the noise bench's sensitivity steps, the cheaper sizings could save 200 to 230 s a run.

## Cuts after the CI run of revision 44eea62

CI's machine stopped the `.ci/run` of revision 44eea62 at its 120 minutes, in the sign-off; here the same run took 116.8 minutes, with 47 298 s of ngspice CPU. Every row, corner, mismatch sample and transistor run stays. Revision 9858230 cuts:
- the loop's settling run from 150 to 100 reference cycles. At tt (`make loop-behavioural`) it read 53.0 ps and 51 cycles under 50 ps, against 44.2 ps and 99 over 150 cycles in the CI run of 36b48bb, since the loop's slow tail still moves the error after 1 µs; 80 cycles read 73.3 ps and 34 cycles, still falling by about 5 ps every 100 ns. In the CI run of 9858230 the settling run took 885 to 958 s of CPU a corner, against 1374 to 1440 s at 150 cycles in the CI run of 44eea62, and read 53.0, 62.1 and 32.1 ps with 51 cycles under 50 ps at tt, ss_hot and ff_cold;
- the loop bench's band law to the plant bench's four codes (bands 0, 8, 16 and 31 at 0.46 and 0.72 V). The loop's runs hold the preset band alone, whose line comes from its own runs, and refitting the CI run of 44eea62's band points on the four codes named the same preset band at every corner (16, 27 and 8);
- the model bench at 125 °C for tt and ff_cold, which serves relock_125 alone: it takes vcobias's pole from the noise bench's first runs, as the plant bench does, and leaves out the rest of the noise runs, the edge runs and the model's jitter, level-change and supply-step runs. rtmodel relock reads a plant without noise keys and gave the same 0.279 µs from the CI run's tt plant at 125 °C with them removed. At ff_cold and 125 °C the run took 1557 s of ngspice CPU against 2222 s for the plain run beside it, and printed the CI run's 0.339 µs;
- the restart and cp_pulse benches, whose scripts the model bench already ran at each corner: restart_skew, restart_first_pulse and pump_first_pulse read the model bench's runs, which gave the CI run's −220 ps, 0.572 ns and 99.18% at ff_cold. About 1700 s of CPU in the CI run of 44eea62;
- the plant bench takes four runs at once, so that the filter fault's runs, two at a time on two cores each after every row, fill the cores.

Result: `.ci/run` on a clean clone of revision 9858230 took 6227 s (103.8 min) here and 42 217 s of ngspice CPU, against 7007 s and 47 741 s for 44eea62, with every other row's figure unchanged (doc/runs.md, section 'CI run of revision 9858230'). The loop (12 527 s), the model (9525 s), the vco bench (6839 s), pfdcp (4380 s) and duty (3027 s) stay over their budgets, and the loop, model and flow commands ended at 53.6, 53.8 and 48.6 minutes, over half their time-outs. The plan's 60 minutes is still missed.

Tried and not kept:
- The settling run with a feedback edge that sets the simulator's breakpoints: the behavioural ring hands its frequency to the divider, whose XSPICE controlled oscillator (d_osc) at the ring's frequency over N integrates the phase and schedules each edge at the time its phase reaches it, through the divider's output inverter. Trap kept every edge at a 250 ps maximum step, and the run took 467 s of CPU against about 725 s for the 600 MHz form over the same 80 cycles on the same deck. But its loop settled with a faster tail than the 600 MHz form's: the error's distance from its end (taken as 42 ps and 44 ps) fell by about half every 100 ns, against about a quarter, and the transistor loop's phase-step run at tt in the CI run of 44eea62 falls by about a fifth every 100 ns from 0.35 µs after its step (distance from 44 ps). It read 44.6 ps and 32 cycles where the 600 MHz form read 73.3 ps and 34. A model that settles faster than the transistors would read the lock rows too easily, so it was not kept; the cause of the difference was not found.
- The controller flow with the platform's routing tracks, and with the core at 30% utilisation: the first took 10 minutes of global routing against 2, and the second's detailed routing took about the same CPU an iteration as the present flow's (about 10 minutes each of the first two). Neither was run to the end or kept.
