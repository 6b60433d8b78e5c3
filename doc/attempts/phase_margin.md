# Phase margin with vcobias's pole

The plan asks for at least 60° of phase margin with the half-period sampling delay over the corners. The model now holds vcobias's pole from vctrl to the ring's frequency, which the noise bench fits to an AC run of vcobias loaded by the stopped ring (Loop model and logic bench notes, section Jitter). The pole lies at 21.0 MHz at tt, 12.7 MHz at ss_hot and 38.8 MHz at ff_cold, against about 80 MHz in the design review's estimate. With it the filter as built (7.5 kΩ, 60 pF, 0.7 pF) gives 57.5° at tt and 52.3° at ss_hot, level 0, in the model bench on revision 9dac193 (`signoff sim signoff/rintile.toml model --corner C`, the ring and vcobias from their merged extraction, the other blocks on their schematics). The CI run's figures are in the README's Results. Best figure: 57.5° at ss_hot, level 0 (attempt 1, not kept).

Attempt 1 ran the model bench. Attempts 2 and 3 change the filter or the pump current in copies of attempt 1's fitted plants and run `rtmodel summary`, `level` and `relock` on them, so they hold every other block as fitted. None of these runs is in CI. Margins are the least over the seven levels, bandwidths the lowest and highest.

## Attempt 1: no ripple capacitor

Change: lpf without XC2, so the ripple capacitance is the 0.8 to 1.4 pF of the blocks on vctrl (cp_pulse's fit), and the filter's high pole moves up from about 12 MHz at tt. The model bench ran at the three corners and their 125 °C runs on the working tree of revision ed89e3b.

| run | margin | bandwidth | jitter (estimate) | level change | relock |
|---|---|---|---|---|---|
| tt | 61.4° | 1.84 to 2.07 MHz | 7.852 ps | 1.80 µs | 0.259 µs |
| tt, 125 °C | 59.9° | 1.86 to 2.21 MHz | 9.796 ps | 1.50 µs | 0.279 µs |
| ss_hot | 57.5° | 1.82 to 2.19 MHz | 9.158 ps | 1.42 µs | 0.299 µs |
| ff_cold | 62.6° | 1.55 to 1.68 MHz | 7.653 ps | 1.68 µs | 0.279 µs |
| ff_cold, 125 °C | 60.9° | 1.86 to 2.08 MHz | 9.134 ps | 1.60 µs | 0.299 µs |

Result: about 4° back at every corner, still under 60° at ss_hot (levels 0 to 5) and at tt at 125 °C. The pump's first-pulse row then read 94.28% at tt against its 95% (cp_pulse, up pulse of 0.3 ns, 6.2 against 6.5 fC), and the pulse widths' offsets moved from −2 to −61 ps. Whether the pump or the bench's fit of the node capacitance outside the filter moved was not resolved, so the capacitor was put back.

## Attempt 2: a larger C1

Change: C1 at 70 and 80 pF with attempt 1's filter, which lowers the zero from 354 to 303 and 265 kHz.

| run | margin at 70 pF | level change at 70 pF | margin at 80 pF | level change at 80 pF |
|---|---|---|---|---|
| tt | 62.7° | 1.98 µs | 63.7° | 2.18 µs |
| ss_hot | 58.5° | 1.56 µs | 59.2° | 1.70 µs |
| ff_cold | 64.7° | 1.86 µs | 66.3° | 2.06 µs |

Result: the zero's lead grows slowly, ss_hot stays under 60° at 80 pF, and the level-change row (2 µs) is missed at tt and ff_cold, since the integrating path settles more slowly.

## Attempt 3: a lower pump current

Change: both pump currents at 80% and 70% with attempt 1's filter, which lowers the crossover under the three high poles.

| run | margin at 80% | bandwidth at 80% | jitter at 80% | margin at 70% | bandwidth at 70% | jitter at 70% |
|---|---|---|---|---|---|---|
| tt | 62.9° | 1.49 to 1.67 MHz | 8.821 ps | 63.2° | 1.31 to 1.48 MHz | 9.493 ps |
| ss_hot | 60.7° | 1.47 to 1.78 MHz | 10.159 ps | 62.0° | 1.30 to 1.57 MHz | 10.857 ps |
| ff_cold | 61.6° | 1.26 to 1.36 MHz | 8.791 ps | 60.5° | 1.12 to 1.21 MHz | 9.576 ps |

Result: 80% meets 60° at every run, but ff_cold falls under the plan's 1.3 MHz bandwidth floor and the jitter estimate rises by about 1 ps at every corner. 70% takes ff_cold further under the floor, and tt and ff_cold past the 9 ps stretch goal.

## Analysis

At the crossover the margin is the zero's lead less the filter's high pole, vcobias's pole and the sampling delay. At ss_hot, level 0, the crossover sits near 2.2 MHz, where the delay takes about 8°, vcobias's pole at 12.7 MHz about 10° and the high pole about 12° with the capacitor (9° without), against about 81° of lead. The crossover spreads over the corners by about 1.4:1 and the pole by 3:1, so a filter or pump trim that holds the margin at ss_hot takes the bandwidth under its floor at ff_cold or slows the level change past its row. The margin needs the pole itself raised. By hand estimate, not confirmed by a run, the pole comes from vb1, the gate of the 45 output units, which the converter's square-law load XMA1 drives at its low current with XMD1's wide drain on the same node. Raising it means more current in that load or a smaller output gate, which moves vcobias's noise, power and 1/I law and needs the drawn block redrawn and extracted again. That is a redesign of vcobias, out of reach of a trim of the loop.
