The jitter row holds the estimate to 12 ps at the worst corner. Every figure here is the model's estimate from the ring's impulse sensitivity function and the .noise of the devices, shaped by the loop and integrated from 10 kHz to 25 MHz at 600 MHz, not a noise simulation of the oscillating loop.

Once the noise bench read the ring's sensitivities to vbp and vbn from settled runs, the model bench (`signoff sim signoff/rintile.toml model` at each corner on revision 1471337, the ring and vcobias from their merged extraction, the other blocks on their schematics) gave 13.535 ps at ss_hot, 10.957 ps at tt and 8.593 ps at ff_cold. The bias source (vcobias with the ring's band switches) gave 12.239 ps at ss_hot, shared as follows:

| device | share of the bias variance at ss_hot | frequency noise at 1 MHz |
|---|---|---|
| XMND, the NMOS output diode | 17.7% | 377 Hz²/Hz, 327 of it flicker |
| the band-4 PMOS switch | 12.1% | 186 Hz²/Hz, white |
| XMBD, the I0 diode | 11.1% | 171 Hz²/Hz, white |
| XMPD, the PMOS output diode | 7.9% | 173 Hz²/Hz, 158 of it flicker |
| the band-3 PMOS switch | 6.1% | 93 Hz²/Hz, white |

The output diodes' noise is mostly the flicker of 21 short leg units. The switches' noise is the channel noise of a PMOS passing vbp, about 0.45 V at ss_hot, with its gate at vss, so barely on. The I0 path's noise is white, and only more converter current lowers it.

## Screening

Each candidate first went through benches/noise.sh run by hand on a copy of the model bench's netlist at ss_hot with the changed block swapped in, at that bench's preset band and vctrl, and `rtmodel summary` on that bench's plant with the noise keys and vcobias's pole replaced. The unchanged design gives 13.535 ps this way, the same as its model bench, and vcobias's schematic in place of its extraction gives 13.502 ps. These figures are marked screening. They hold the plant's Kvco, filter and pump, so they show the noise and the pole alone.

## Attempt 1: output diodes as stacks of leg units

XMND, XMNM and XMPD each as 42 stacks of two leg units, four times the gate area of 21 single units at the same current, with XMO at 43 units so that the ring's legs keep their current to within 1% at every corner. Screening at ss_hot: 12.599 ps, the bias source 11.214 ps, the diodes' flicker term a quarter of what it was. Drawn and extracted (layout/vcobias.tcl with each stack in rows whose columns run top net, mid, vss, mid), the vcobias bench read a least headroom of −225.5, −239.5 and −230.1 mV at tt, ss_hot and ff_cold. The lower unit of a stack runs in triode by construction, and the row vcobias_headroom holds every MOSFET of vcobias at least 50 mV out of triode, so the stacks were left out.

Single diode units of twice the length (0.52 µm) stay saturated, but they track the legs' 0.26 µm units poorly. At the same code and vctrl, 42 of them ran the ring at 0.69, 0.73 and 0.66 of its frequency at tt, ss_hot and ff_cold, and 30 of them at 0.92, 0.96 and 0.90, an 11% and a 7% spread over the corners that the legs' own units do not have, with the ring's vbp gain down from −1.41 to −0.79 GHz/V at tt, so the NMOS and PMOS legs no longer share the current as drawn. They were screened and not drawn.

## Attempt 2: transmission-gate band switches

Each p-group switch of the ring gets an NMOS switch on band beside its PMOS switch, sized as the n-group switch (0.5 to 8 µm), drawn in a column west of the band column and extracted. Screening at ss_hot with vcobias unchanged: 12.137 ps, with the band switches no longer among the five largest bias devices, vcobias's pole from 11.3 to 14.4 MHz and the least phase margin over the levels from 51.2° to 53.3°. Alone it misses 12 ps.

## Attempt 3: transmission gates and the output stage at 32 leg units

Attempt 2, with the output stage at 1.5 times its current: XMO at 68 units, XMND, XMNM and XMPD at 32 leg units each, so every leg keeps its current. Screening at ss_hot: 11.380 ps. The same with the output stage at twice its current (90 units, 42 leg units) screened at 11.074 ps, but its output row would be about 160 µm long against the block's 124 µm, and it was not drawn.

Drawn and extracted, attempt 3 moved the restart skew at tt and ss_hot by 105 to 200 ps late (the restart bench at ss_hot with each change alone put 140 to 190 ps of it on the switches and about 10 ps on the output stage). Most likely the group nets, now held firmly, no longer move as the ring starts, so its first cycles no longer run fast. No run saved the nets to show it. The model's first pulse after a restart at ss_hot then lasted 1.041 ns, over its 1 ns. Two inverters at 0.2 µm in refbuf's ref_clk chain move the retime clock's lead over ref_clk from 87, 123 and 61 ps to 190, 266 and 137 ps at tt, ss_hot and ff_cold, which centres the skew again.

Its figures on the drawn and extracted ring and vcobias are in doc/runs.md, section 'Settled noise gains, transmission-gate switches and a larger output stage', and the CI run's in the README's Results.
