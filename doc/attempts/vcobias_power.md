The plan budgets vcobias at 1.2 mW at tt. benches/vcobias.sh reads vcobias's own supply current at vctrl = 0.60 V: 1.737 mW at tt on the extracted vcobias, 1.737 mW on its schematic (1.034 mW at ss_hot, 2.804 mW at ff_cold). The earlier 1.67 mW (doc/runs.md) was summed from the operating point's device currents; the bench reads the supply. Of the 1.447 mA at tt, the two output branches carry 557 and 555 µA (1.334 mW), and the converter, its replica, the I0 references and the followers 335 µA (0.403 mW). Best figure: 1.131 mW at tt (attempt 2), with the output branches at 151 µA at ss_hot, under the 250 µA that the plan sets for their noise.

The runs below use copies of circuits/vcobias.sp on their schematic, with the extracted ring as load for the vcobias bench, and the extracted ring with every other block on its schematic for the model bench (a scratch configuration whose vcobias cell points at the copy). None of them is in CI.

## Attempt 1: fewer output units

The output stage takes 10 replica units in place of 18, with XMND and XMNM at 25 µm in 5 fingers and XMPD at 60.8 µm, so that vbn and vbp, and the ring's starving currents, stay where they were (the sense legs read 199.3 and 202.4 µA at tt and 0.36 V against 199.3 and 206.7 µA).

| figure | frozen | 10 units |
|---|---|---|
| vcobias power at tt, 0.60 V | 1.737 mW | 1.144 mW |
| output branches at ss_hot, 0.36 to 0.84 V | 275 to 463 µA | 153 to 257 µA |
| output branches at tt | 471 to 684 µA | 262 to 380 µA |
| inverse_error_pct, tt, ss_hot, ff_cold | 1.446, 2.033, 2.252% | 1.445, 2.035, 2.251% |
| jitter at tt (model bench, estimate; vcobias part) | 9.126 ps (8.240 ps) | 9.320 ps (8.452 ps) |

The jitter estimate rises by 0.19 ps at tt, less than the output branches' share of the noise would suggest, because at the offsets that count most of vcobias's noise comes from its converter (doc/attempts/jitter_stretch.md); the model bench was not run at ss_hot on this copy, where the stretch goal already misses by 1.4 ps.

## Attempt 2: fewer and longer output units

As attempt 1 with the output devices at 2 µm (XMOR and each output unit at 3.6/2 µm, XMND and XMNM 38.35 µm, XMPD 127.75 µm in 7 fingers), so that the smaller devices keep their flicker area: 1.131 mW at tt, output branches 151 to 253 µA at ss_hot, inverse_error_pct 1.438, 2.068 and 2.263%. The PMOS legs read 5% under the frozen current (196.2 against 206.7 µA at tt, 0.36 V), and the model bench was not run on it.

## Attempt 3: the converter's wide PMOS in fingers

XMBD, XMB1 and XMB2 (40 µm at l = 1 µm) and XMRS (20 µm) are single fingers in circuits/vcobias.sp and in the drawn vcobias. The kit's model of sg13_lv_pmos gives a single finger of 40 µm less current than one of 20 µm: at |vgs| = 0.5 V and |vds| = 0.8 V, 10.4, 16.3 and 3.5 µA for 10, 20 and 40 µm, against 41.8 µA for 40 µm in four fingers (operating points at tt, one deck, kit models only). A copy with XMBD, XMB1 and XMB2 in four fingers and XMRS in two (same sizes otherwise), run through benches/vcobias.sh on its schematic from a scratch configuration:

| figure | frozen, schematic | fingered copy, schematic |
|---|---|---|
| vcobias power at 0.60 V, tt, ss_hot, ff_cold | 1.737, 1.034, 2.804 mW | 1.390, 0.795, 2.338 mW |
| output branches at ss_hot, 0.36 to 0.84 V (vbn) | 274.7 to 462.9 µA | 226.6 to 430.0 µA |
| inverse_error_pct, tt, ss_hot, ff_cold | 1.446, 2.033, 2.252% | 1.550, 1.189, 1.825% |

The vco bench at tt (`signoff sim`, extracted ring, the copy on its schematic) gave 144.4 to 944.7 MHz, period linearity 0.299%, Kvco 485.7 MHz/V at band 22 and 0.584 V, pushing 237 %/V and band 16 at 0.60 V 499.7 MHz, against 170.1 to 1010.2 MHz, 1.020%, 424.9 MHz/V at band 18, 214 %/V and 563.4 MHz with the frozen schematic. So the fingered converter draws 0.35 mW less at tt, still over 1.2 mW, and takes the branches at ss_hot under the 250 µA floor. The model bench and the other corners of the vco bench were not run on it.

## Analysis

The output branches alone set the floor. Their current rises with vctrl and moves with the corner: 275 µA at ss_hot and 0.36 V against 557 µA at tt and 0.60 V, a ratio of 2.03 on the frozen sizes. Holding at least 250 µA in each branch at ss_hot (review case R9) therefore means about 507 µA in each at tt, 1.22 mW for the two branches at 1.2 V before the converter and references (0.40 mW now), about 1.6 mW in all. 1.2 mW and the 250 µA floor can't both hold with two full output branches whose current follows the reciprocal law over the corners. The two attempts meet 1.2 mW only by leaving that floor, and leave the 1/I figure where it was. Meeting both would need a bias whose output current moves less between ss_hot and tt at the same control law, or a PMOS reference branch at a fraction of the output current with its own noise held some other way, and it would conflict with the jitter stretch goal, whose best attempts add power (doc/attempts/jitter_stretch.md). Either change alters circuits/vcobias.sp, which LVS holds the drawn vcobias to, so the layout would have to be redrawn and extracted again.

## The redesigned converter against the new budget

The plan now budgets vcobias at 2.5 mW of a 7.4 mW total, since the jitter needs the converter at about three times its first current. The redesigned vcobias (I0 about four times the first cut, in 10 µm fingers, 45 output units) meets the new budget at tt with 5% to spare and keeps its output branches over the 250 µA floor at ss_hot (vcobias bench, `signoff sim` at each corner on the working design before its sign-off run, figures in doc/runs.md, section 'Redesigned converter and re-centred ring'), so the item leaves signoff/pending. The jitter stretch goal is met with it at every corner (doc/attempts/jitter_stretch.md).
