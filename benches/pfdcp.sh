#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init pfdcp

# OSCILLATOR AT 600 MHZ
# Kvco and the control voltage of 600 MHz come from the vco bench on the extracted ring. The first
# feedback edge is placed near the settled phase at the corner, so the loop settles in a few
# cycles.
case ${SIGNOFF_CORNER:?} in
    tt) kvco=772e6 v600=0.599 fb_start=5.184e-9 ;;
    ss_hot) kvco=865e6 v600=0.590 fb_start=5.228e-9 ;;
    ff_cold) kvco=538e6 v600=0.577 fb_start=5.117e-9 ;;
    *) fail "no oscillator gain for corner $SIGNOFF_CORNER" ;;
esac

reference_hz=50e6
reference_period=20e-9
ref_start=5e-9
settle_cycles=6
window_cycles=10
stop=$(calc "$ref_start + ($settle_cycles + $window_cycles)*$reference_period")
window=$(calc "$stop - $window_cycles*$reference_period")
level=$(calc "$vdd/2")

# CLOSED LOOP
# With some mismatch samples ngspice stops with "timestep too small" at a reference edge. Such a
# run is repeated with a smaller maximum step, which moves its time points, and any other failure
# ends the bench.
for max_step in 2n 1.7n 1.3n; do
    write_deck "$root/benches/pfdcp/loop.sp" loop.sp "KVCO=$kvco" "V600=$v600" "FB_START=$fb_start" \
        "REF_START=$ref_start" "STOP=$stop" "MAXSTEP=$max_step" "WAVE=loop.txt"
    if ( run_spice loop loop.txt ) 2> loop.err; then
        break
    fi
    grep -qi "timestep too small" loop.log || fail "$(cat loop.err)"
    [[ $max_step != 1.3n ]] || fail "timestep too small at every maximum step (see $PWD/loop.log)"
    echo "timestep too small with a maximum step of $max_step, repeated with a smaller one"
done

last=$(awk 'END { print $1 }' loop.txt)
awk -v t="$last" -v s="$stop" 'BEGIN { exit !(t >= 0.999*s) }' || fail "the loop run stopped at $last s"

# STATIC PHASE ERROR
# The means of the first and the last five cycles of the window must agree within 20 ps, or the
# loop has not settled.
phase=$("$rtmeas" phase loop.txt "v(xpfd.ck_ref)" "v(xpfd.ck_fb)" --from "$window" --to "$stop" --level "$level") ||
    fail "rtmeas phase failed on the settled window"
mean=$(awk '$1 == "mean_ps" { print $2 }' <<< "$phase")
edges=$(awk '$1 == "edges" { print $2 }' <<< "$phase")
[[ -n $mean && $edges -eq $window_cycles ]] || fail "the window holds $edges reference edges, not $window_cycles"
middle=$(calc "$window + $window_cycles/2*$reference_period")
early=$(figure mean_ps phase loop.txt "v(xpfd.ck_ref)" "v(xpfd.ck_fb)" --from "$window" --to "$middle" --level "$level")
late=$(figure mean_ps phase loop.txt "v(xpfd.ck_ref)" "v(xpfd.ck_fb)" --from "$middle" --to "$stop" --level "$level")
drift=$(calc "$late - ($early)")
awk -v d="$drift" 'BEGIN { exit !(d*d < 20*20) }' || fail "the phase moved by $drift ps within the window"

# REFERENCE SPUR
# vctrl is taken as piecewise linear between samples, so its Fourier integral over whole
# reference cycles is exact and the mean leaves no residue at 50 MHz.
amplitude=$(awk -v from="$window" -v to="$stop" -v f="$reference_hz" '
    BEGIN { w = 2*3.14159265358979*f }
    NR == 1 { next }
    {
        t = $1 - from; v = $4
        if (t > 0 && started) {
            t0 = previous_t; v0 = previous_v
            if (t0 < 0) { v0 = v0 + (v - v0)*(0 - t0)/(t - t0); t0 = 0 }
            h = t - t0; b = (v - v0)/h
            s0 = sin(w*t0); s1 = sin(w*t); c0 = cos(w*t0); c1 = cos(w*t)
            re += v0*(s1 - s0)/w + b*(h*s1/w + (c1 - c0)/(w*w))
            im += v0*(c0 - c1)/w + b*(-h*c1/w + (s1 - s0)/(w*w))
            used++
        }
        started = 1; previous_t = t; previous_v = v
    }
    END {
        if (used < 100) exit 1
        printf "%.6e", 2*sqrt(re*re + im*im)/(to - from)
    }' loop.txt) || fail "too few vctrl samples in the window"
awk -v a="$amplitude" 'BEGIN { exit !(a > 0) }' || fail "no vctrl ripple at 50 MHz"
spur=$(awk -v k="$kvco" -v a="$amplitude" -v f="$reference_hz" 'BEGIN { printf "%.1f", 20*log(k*a/f/2)/log(10) }')

echo "settled phase at the detector: $mean ps (fb lagging is positive), drift $drift ps over the window"
echo "vctrl ripple at 50 MHz: $(calc "$amplitude*1e6") uV"
echo "loop run: $(cpu_seconds loop) s of CPU"

awk -v m="$mean" 'BEGIN { printf "phase_error_ps = %.1f\n", (m < 0 ? -m : m) }'
echo "spur_dbc = $spur"
