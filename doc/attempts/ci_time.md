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
