The plan expects supply pushing of about Kvco/2 at 600 MHz, about 37%/V at tt. The sign-off run of revision 9af37f7 gives 214, 238 and 168 %/V at tt, ss_hot and ff_cold (vco bench, a 60 mV supply step at the 600 MHz band and vctrl, extracted ring and vcobias, other blocks schematic). No attempt on the bias below reaches the plan's figure. Best figures, on vcobias copies on their schematics: 158 and 157 %/V at tt and ss_hot (attempt 2, which raises Kvco to 534 and 763 MHz/V) and 135 %/V at ff_cold (attempt 1, Kvco unchanged). A bound run with the output stage and its replica on a held rail gives −38, −31 and −53 %/V, which is what a supply-independent output stage would leave.

The runs below are fixed-code runs of the model bench's oscillator deck (benches/model/bands.sp) from a scratch configuration: the extracted ring, vcobias or a copy of it on its schematic, and biasref, divider and outbuf on their schematics. At each corner the 600 MHz band runs at its 600 MHz vctrl with the whole supply, vmid included, 30 mV below and 30 mV above the corner's value, and the figure is the frequency change over the mean frequency and 60 mV, as the model bench takes it. This method gives 189, 194 and 151 %/V for the frozen vcobias, extracted or schematic alike, against the vco bench's 214, 238 and 168 %/V from a step. None of these runs is in CI.

## Where the pushing comes from

Operating points of the vcobias schematic at vctrl = 0.60 V, supply 30 mV either side of the corner: the output branch XMO carries 527 to 588 µA at tt (185 %/V of its mean), 329 to 368 µA at ss_hot (184 %/V) and 814 to 903 µA at ff_cold (172 %/V). The ring runs on a copy of that current, so the pushing is the output stage's. At tt the supply rises 60 mV and vb1 rises 29 mV, of which the replica gives its part through I0 and vmid the rest through XMF2; vg follows at 22 mV, so XMO's gate-source voltage grows by 38 mV. The law's output term (V0 − x)² holds the supply in V0 one for one, and x, the converter's part, moves with it only partly.

## Attempt 1: converter centre that tracks vdd

A copy of vcobias drives XMF2 from vdd less a PMOS diode (24/2 µm at the follower sink's current of I0/4) instead of vmid, so that the converter's reference side rises with the supply at 0.78 V/V rather than vmid's 0.5 V/V, and I1 with it.

| corner | frozen vcobias: pushing, Kvco | centre from vdd: pushing, Kvco |
|---|---|---|
| tt | 189 %/V, 444 MHz/V | 169 %/V, 443 MHz/V |
| ss_hot | 194 %/V, 591 MHz/V | 170 %/V, 590 MHz/V |
| ff_cold | 151 %/V, 332 MHz/V | 135 %/V, 333 MHz/V |

The pushing falls by 10 to 13% and Kvco is unchanged. The operating point at tt shows why so little: vg now rises 0.45 V/V against 0.37 V/V. To hold XMO's gate-source voltage, vb1 would have to rise about 1.3 V/V instead of 0.48 V/V, which through MA1 (about 4.3 kΩ at 30 µA) is another 0.2 mA/V into a branch that carries 30 µA. A centre input that followed vdd one for one would add at most about 0.13 mA/V through XRD (4.7 kΩ), and it moves the law's centre with the diode's threshold over the corners.

## Attempt 2: a replica that tracks more

A copy of vcobias with the replica's output device XMOR at 3.6 µm in place of 1.8 µm, which moves x nearer V0 and lets x, and I0 with it, follow the supply further:

| corner | frozen vcobias: band, vctrl, pushing, Kvco | XMOR 3.6 µm: band, vctrl, pushing, Kvco |
|---|---|---|
| tt | 18, 0.587 V, 189 %/V, 444 MHz/V | 18, 0.732 V, 158 %/V, 534 MHz/V |
| ss_hot | 31, 0.599 V, 194 %/V, 591 MHz/V | 31, 0.703 V, 157 %/V, 763 MHz/V |
| ff_cold | 9, 0.643 V, 151 %/V, 332 MHz/V | 11, 0.658 V, 151 %/V, 343 MHz/V |

The pushing falls by 17 to 19% at tt and ss_hot and not at all at ff_cold. The output current drops with the smaller headroom, so 600 MHz moves to 0.70 to 0.73 V on the same band, and Kvco rises to 534 and 763 MHz/V, further from the plan's window; at ss_hot, band 31 would leave little of the central 80% of the control range above 600 MHz. A replica that tracks the supply harder buys its pushing with the output stage's headroom, and so with Kvco and range, because x and V0 − x share the same supply.

## Attempt 3: converter current from the beta multiplier

A copy of vcobias takes I0 from a copy of biasref instead of the replica (kvco_spread.md, attempt 3), which makes I0 far less dependent on the supply. Pushing 223, 214 and 183 %/V at tt, ss_hot and ff_cold (600 MHz at 0.560, 0.661 and 0.514 V), worse than the frozen bias by 20 to 34 %/V. The replica's part of vb1's rise is gone, which fits the view that what tracking there is comes from the replica and vmid.

## Bound: the output stage on a held rail

In a copy of vcobias, XMO and XMOR took their source and well from a source held at the corner's supply, while everything else, the ring included, moved by ±30 mV. This is a measurement of the supply term, not a circuit: the held source stands for a regulator that does not exist in the IP.

| corner | pushing | Kvco |
|---|---|---|
| tt | −38 %/V | 444 MHz/V |
| ss_hot | −31 %/V | 592 MHz/V |
| ff_cold | −53 %/V | 332 MHz/V |

What remains is the ring's own term and the rest of the bias, negative and of the size the plan expected (Kvco/2 at 600 MHz is 37, 49 and 28 %/V).

## Analysis

The pushing is the supply term of the reciprocal-current law: the output current is kO(V0 − x)², V0 holds vdd one for one, and x, set by the converter from a ground-referenced square-law load, can follow it only through I1, whose share would have to rise several times faster than the branch's own current. The replica and vmid give about a third of that rise, and the centre input of attempt 1 a little more. Reaching Kvco/2 needs the output stage's source, and the replica's with it, on a rail that does not follow vdd: a regulator from a supply-independent reference, carrying 350 µA at ss_hot and 900 µA at ff_cold, whose dropout at 1.14 V comes out of V0, so XMO would have to widen and the law's fit and period linearity be set again, and the drawn vcobias redrawn. biasref's current moves about 12% per 100 mV of supply, so it could not serve as that reference as it is. The pushing has no row in the specification; the model bench fits it at every corner (push_per_v, 1.56 to 1.94 /V in the plants of the sign-off run).

## The redesigned converter

The redesign keeps the output stage's square law, with the load driving the output units directly, so the supply term stays (vco bench, `signoff sim` at each corner on the working design before its sign-off run, in doc/runs.md, section 'Redesigned converter and re-centred ring'; the CI run's pushing is in the README's Results). Relative to Kvco the pushing fell, from about five to about four times Kvco/2, because the narrower control range raised Kvco. The mend named in the analysis, a regulated rail for the output stage, was not tried.
