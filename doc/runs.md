# Runs outside CI

These runs are made by hand with the benches in benches/, on the schematics with estimated wire loads, and are recorded here with their results, misses included. None of them is an extracted-layout figure.

## Closed transistor loop, CPU time

The loop bench (benches/loop.sh) first picks its band and vctrl from two short oscillator runs and then runs the closed loop on every block's transistors at 600 MHz, N = 12, from a 2.5 ns reference phase step. The hand runs below used a 3 µs (tt) or 2.5 µs loop run on one thread while other benches shared the machine. Since then the bench runs 2.5 µs, which the settled tails below allow.

| corner | loop run | lock_error_ps | freq_error_pct | power_mw | CPU of the loop run |
|---|---|---|---|---|---|
| tt | 3 µs | 24.7 | 0.0001 | 2.80 | 1989 s |
| ss_hot | 2.5 µs | 10.9 | 0.0002 | 2.05 | 1372 s |
| ff_cold | 2.5 µs | 12.8 | 0.0004 | 3.97 | 1582 s |

At tt the phase error falls below 200 ps within 0.4 µs of the step and then settles with the filter's zero (R·C1 = 0.56 µs): 56 ps at 1.2 µs, 35 ps at 1.6 µs and 24 ps at 3 µs. A corner took over 30 minutes of CPU at 3 µs.

In the sign-off run of `make check` with the 2.5 µs loop run, the three corners ran side by side with the other benches on 8 cores:

| corner | band choice runs | closed loop (2.5 µs) | whole command | lock_error_ps |
|---|---|---|---|---|
| tt | 384 s | 1497 s | 1881 s | 25.6 |
| ss_hot | 334 s | 1339 s | 1673 s | 10.9 |
| ff_cold | 441 s | 1567 s | 2008 s | 12.8 |

The closed loop itself takes 22 to 26 minutes of CPU a corner, and the whole command 28 to 34 minutes, over 30 at tt and ff_cold. The whole sign-off run took 44 minutes of wall time.

The loop was closed on behavioural blocks first (`make loop-behavioural`, ideal blocks with Icp = 25 µA, Kvco = 0.44 GHz/V, 14 kΩ, 40 pF and 1.2 pF): it settles within 100 ps in 0.82 µs, with 1.96 MHz of bandwidth and 63° of phase margin with the half-period sampling delay. The blocks were then swapped for transistors one at a time. Each step locked:

| step | blocks on transistors | lock_error_ps | freq_error_pct | CPU |
|---|---|---|---|---|
| 1 | lpf | 1.3 | 0.0001 | 29 s |
| 2 | as 1, and refbuf | 1.2 | 0.0002 | 84 s |
| 3 | as 2, and biasref, vcobias and ring | 3.2 | 0.0009 | 1010 s |
| 4 | as 3, and cp | 13.4 | 0.0001 | 1130 s |
| 5 | as 3, and the divider | 2.1 | 0.0011 | 1652 s |
| 6 | as 4, and the pfd | 27.1 | 0.0000 | 2256 s |
| all | every block, outbuf with its load included | 24.7 | 0.0001 | 1989 s |

With the measured Icp, Kvco and an AC fit of the filter, the phase margin with the half-period sampling delay is 63.1° at tt (2.01 MHz), 58.1° at ss_hot (2.51 MHz) and 64.2° at ff_cold (1.66 MHz), calculated, not simulated. ss_hot misses the plan's 60° because of the Kvco spread. A C2 of 0.8 pF would give at least 61.7° at every corner at about 1.5 times the reference ripple; it is not made yet.

## Ring stop (R6)

benches/ring_stop.sh runs vcobias, ring and outbuf with its load (100 fF and one sg13g2_buf_16), stops the ring at 20 phases of one period at 300 and at 600 MHz with clk_en held high, restarts it after each stop, and reports the narrowest clk_out pulse over all 40 stops.

| corner | narrowest pulse | at 300 MHz | at 600 MHz | band and vctrl (300, 600 MHz) |
|---|---|---|---|---|
| tt | 779 ps | 1582 ps | 779 ps | 2 at 0.627 V, 9 at 0.623 V |
| ss_hot | 774 ps | 1573 ps | 774 ps | 5 at 0.614 V, 15 at 0.666 V |
| ff_cold | 793 ps | 1573 ps | 793 ps | 0 at 0.733 V, 5 at 0.603 V |

No runt leaves the IP. The narrowest pulses are full ones: the first low pulse after a restart and the tap's own duty cycle of about 52% at 600 MHz. A sweep of the clean stop alone over 25 phases gave at least 96% of a steady pulse on every stage, with 236 ps of margin at 604 MHz, tt, and 31 ps at band 15, 0.84 V, ff_cold (1418 MHz).

## Restart skew (R3)

Ring, vcobias and divider were restarted by their retime flip-flops, and the first feedback edge was compared with a reference edge passed through a matching kit flip-flop, corrected to exactly 300 and 600 MHz.

| corner | 600 MHz | 300 MHz |
|---|---|---|
| tt | −49 ps | −376 ps |
| ss_hot | +120 ps | −238 ps |
| ff_cold | −98 ps | −454 ps |

The skew misses its 0.4 ns bound at ff_cold, 300 MHz. The divider taps stage 2 of the ring, whose first counted edge after a restart comes seven stage delays later, so the skew is about three stage delays less a path delay of 0.4 to 0.8 ns. Moving tap_div to stage 3 with a second inverter in the divider input is estimated, from the measured delays and not simulated, at −120 to +290 ps. This is listed in signoff/pending.

## Crossings

Run so far for biasref, refbuf and cp only. The other blocks' crossings are listed in signoff/pending.

| crossing | biasref ibias | refbuf | cp |
|---|---|---|---|
| ss, −40 °C, 1.14 V, res_wcs | 7.44 µA (−26%) | rise 66 ps, hysteresis 286 mV | mismatch 1.26%, leak about 1 pA |
| ff, 125 °C, 1.14 V, res_bcs | 11.76 µA | hysteresis 184 mV | mismatch 3.29%, leak 0.27 nA |
| ff, 125 °C, 1.26 V, wcs | | | mismatch 2.84%, leak 0.31 nA |
| ss_hot with res_bcs | 9.95 µA | | |
| ff_cold with res_wcs | 9.89 µA | | |
| tt at −40 and 125 °C | 9.32 and 11.00 µA | | |

ibias misses the plan's ±25% at the slow and cold crossing by 1%. The pump's current follows it, which moves the loop bandwidth by the same amount.

## Block benches at the corners

| bench | figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| refbuf | delay, rise, hysteresis | 332 ps, 56 ps, 254 mV | 409 ps, 76 ps, 232 mV | 273 ps, 41 ps, 260 mV |
| biasref | ibias, vmid, start-up | 10.03 µA, 0.600 V, 0.69 µs | 9.03 µA, 0.570 V, 0.74 µs | 11.49 µA, 0.630 V, 0.64 µs |
| cp_current | up, dn, mismatch, leak | 25.05, 25.12 µA, 1.58%, −2.5 pA | 24.94, 25.04 µA, 1.82%, 0.15 nA | 25.25, 25.37 µA, 1.91%, −4.3 pA |
| pfd_late | late threshold lead, lag; reset overlap | 1.057, 1.043 ns; 0.449 ns | 1.479, 1.496 ns; 0.632 ns | 0.799, 0.751 ns; 0.329 ns |
| divider | count errors, f_max, power | 0, 1942 MHz, 42 µW | 0, 1390 MHz, 37 µW | 0, 2641 MHz, 47 µW |
| outbuf_duty | duty at 600 and 300 MHz | 49.94%, 49.87% | 49.91%, 49.92% | 50.44%, 50.30% |

With the lock-window delay cut to 1 ns from the start of the pulse (the plan's first form, planted by tests/faults/short_lock_window.patch), late is set at 0.41 ns leading and 0.32 ns lagging at tt, which shows the case of the second review. The divider's f_max covers N = 6, 8 and 12, and N = 8 fails first because its 7 to 8 step ripples through all four stages. Eight mismatch seeds of the pump (mos_tt_mismatch) gave 1.1 to 3.8% between up and dn.
