# The converter's wide PMOS in fingers

XMBD, XMB1 and XMB2 in circuits/vcobias.sp (40 µm at l = 1 µm, the I0 sources and their diode) are single fingers, and the drawn vcobias draws them so. The kit's model of sg13_lv_pmos gives a single finger of that width less current than one of 20 µm. Operating points at tt, one deck with the kit's models alone, |vgs| = 0.5 V and |vds| = 0.8 V:

| device | 5 µm | 10 µm | 15 µm | 20 µm | 30 µm | 40 µm | 40 µm in 4 fingers |
|---|---|---|---|---|---|---|---|
| drain current | 5.4 µA | 10.4 µA | 15.3 µA | 16.3 µA | 7.4 µA | 3.5 µA | 41.8 µA |

So the simulated I0, and the sinks that XMRS (20 µm) copies from it, are not those of the drawn sizes, and every figure of the project comes from the devices as drawn. Best figure: none yet; the item stays listed until vcobias is redrawn in fingers and every bench is rerun.

## Attempt 1: the same sizes in fingers

A copy of circuits/vcobias.sp with XMBD, XMB1 and XMB2 in four fingers and XMRS in two, nothing else changed, simulated on its schematic beside the extracted ring, other blocks schematic, from a scratch configuration (`signoff sim`, vcobias, vco and model benches). Figures of the frozen schematic vcobias from the same kind of run beside them.

| figure | frozen | in fingers |
|---|---|---|
| vcobias power at 0.60 V, tt, ss_hot, ff_cold | 1.737, 1.034, 2.804 mW | 1.390, 0.795, 2.338 mW |
| output branches at ss_hot, 0.36 V | 274.7 µA | 226.6 µA |
| vcobias 1/I linearity, tt, ss_hot, ff_cold | 1.446, 2.033, 2.252% | 1.550, 1.189, 1.825% |
| range, tt | 170.1 to 1010.2 MHz | 144.4 to 944.7 MHz |
| range, ss_hot | 111.1 to 752.9 MHz (extracted vcobias) | 89.0 to 708.0 MHz |
| range, ff_cold | 251.0 to 1365.9 MHz (extracted vcobias) | 223.5 to 1285.4 MHz |
| period linearity, tt, ss_hot, ff_cold | 1.020% at tt | 0.299, 1.958, 0.848% |
| band and vctrl for 600 MHz, Kvco there, tt | 18, 0.591 V, 425 MHz/V | 22, 0.584 V, 486 MHz/V |
| the same at ss_hot | 31, 0.602 V, 609 MHz/V (extracted) | 31, 0.714 V, 810 MHz/V |
| the same at ff_cold | 9, 0.649 V, 329 MHz/V (extracted) | 11, 0.625 V, 373 MHz/V |
| jitter estimate at tt, and at tt run at 125 °C | 9.21 ps (release run) | 9.84 and 12.29 ps |
| bandwidth and worst phase margin at tt, and at 125 °C | 1.76 to 1.92 MHz, 65.6°; 2.18 to 2.47 MHz, 63.2° | 2.03 to 2.22 MHz, 64.7°; 2.55 to 2.91 MHz, 61.1° |

Every row that the vco bench judges still holds in fingers, but 600 MHz at ss_hot needs band 31 at 0.714 V, Kvco there rises to 810 MHz/V, and the model at tt run at 125 °C puts the jitter estimate at 12.29 ps and the bandwidth at 2.91 MHz, both past their bounds (12 ps, 2.6 MHz). The jitter row itself is judged at ss_hot, which was not run here. So the mend is not a drop-in: with the converter in fingers, the filter and the bias's centring must be set again (the estimate's bias share rose from 8.3 to 9.0 ps at tt and to 11.5 ps at 125 °C), vcobias redrawn and extracted, and every bench rerun at every corner. The runs above took about 12 minutes each (vco at ss_hot and ff_cold, model at tt, side by side) and none is in CI.

## Mend: the converter redesigned in fingers

The mend was made. Every MOSFET of vcobias has fingers of at most 10 µm, ratioed devices share one finger width and length, and tests/finger_width.py checks every circuit and both extracted netlists in CI. The I0 diode and sources are 64 fingers of 10 by 3 µm, the converter runs at about four times its first current, the output follower is gone, and the control range is the 0.44 to 0.74 V that the stack holds. vcobias was redrawn and extracted, and the ring was re-centred on it (7 fixed half-unit legs, bias diodes of 21 leg units). The figures of the redesigned vcobias and ring at each corner (power, headroom, I0 droop, output branch, range, period linearity, the 600 MHz band and Kvco, the jitter estimate, bandwidth and phase margin) are in doc/runs.md, section 'Redesigned converter and re-centred ring', from `signoff sim` on the working design before its sign-off run, and the CI run's in the README's Results.

The item leaves signoff/pending. Its figures are rerun in CI by the vcobias, vco and model benches.
