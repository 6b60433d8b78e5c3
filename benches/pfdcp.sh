#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init pfdcp
staircase=$root/benches/vco/staircase.sp
bias=$root/benches/vco/bias_biasref.sp

reference_hz=50e6
reference_period=20e-9
output_hz=600e6
level=$(calc "$vdd/2")

# PERIOD ESTIMATE
# The typical band law scaled for the corner sizes the holds and the first run's time step only.
speed=$(corner_speed "$SIGNOFF_TEMP")
estimate_ns() {
    awk -v b="$1" -v s="$speed" -v n="$fixed_legs" 'BEGIN { printf "%.4f", (29.8 / (n + b) + 0.2) / s }'
}

# oscillator_deck NAME VCTRL PERIOD_NS writes NAME.sp, which holds each code of NAME.plan in turn
# at VCTRL, with a time step of a fiftieth of PERIOD_NS.
oscillator_deck() {
    local name=$1 vctrl=$2 step_period=$3 fields
    mapfile -t fields < <(plan_fields "$name")
    write_deck "$staircase" "$name.sp" "BIAS=$bias" "BAND=$name" "SUPPLY={vdd}" "VCTRL=$vctrl" "${fields[@]}" \
        "STOP=$(plan_stop "$name")n" "MAXSTEP=$(calc "$step_period / 50")n" "WAVE=$name.txt"
}

# OSCILLATOR AT 600 MHZ
# The ring and vcobias run at this corner, with biasref for vmid. Three codes at the middle of the
# control range fit the band law, which names the band nearest 600 MHz there. That band then runs
# 50 mV either side of the middle, and the period's line gives v600 and Kvco. The ring is fast
# for some 15 ns after it starts, while vbp and vbn take up its current.
codes=(8 18 28)
code_plan bands estimate_ns "$vctrl_mid" "${codes[@]}"
oscillator_deck bands "$vctrl_mid" "$(estimate_ns "${codes[-1]}")"
run_spice bands bands.txt
{ echo "band vctrl period_s"; plan_periods bands "v(tap_out)" "$vctrl_mid"; } > bands.points
"$rtmeas" band-law bands.points --legs "$fixed_legs" --low "$vctrl_mid" --high "$vctrl_mid" --target "$output_hz" \
    --bands 32 > bands.law || fail "no band law from $PWD/bands.points"
band=$(awk '$1 == "band" { print $2 }' bands.law)
band_ns=$(awk -v b="$band" -v n="$fixed_legs" '$1 == "a_low" { a = $2 } $1 == "c_low" { c = $2 }
    END { printf "%.4f", (a / (n + b) + c) * 1e9 }' bands.law)

# A step of vctrl leaves the period moving by 0.3% a cycle 20 ns later, so each voltage has a run
# of its own from rest.
: > line.points
for vctrl in $(calc "$vctrl_mid - 0.05") $(calc "$vctrl_mid + 0.05"); do
    name=line_$(vctrl_tag "$vctrl")
    code_plan "$name" estimate_ns "$vctrl" "$band"
    oscillator_deck "$name" "$vctrl" "$band_ns"
    run_spice "$name" "$name.txt"
    plan_periods "$name" "v(tap_out)" "$vctrl" >> line.points
done
"$rtmeas" line $(awk '{ printf "%s %.10g ", $2, 1 / $3 }' line.points) --target "$output_hz" \
    --min "$vctrl_low" --max "$vctrl_high" > line.fit || fail "no period line from $PWD/line.points"
v600=$(awk '$1 == "vctrl" { printf "%.4f", $2 }' line.fit)
kvco=$(awk '$1 == "kvco_hz_per_v" { print $2 }' line.fit)
awk -v k="$kvco" 'BEGIN { exit !(k > 0) }' || fail "band $band gives a gain of $kvco Hz/V at 600 MHz"

# CLOSED LOOP
# The first feedback edge crosses mid-supply with the reference's at the ports, and vctrl starts
# at v600. A detector whose two paths differ settles some 200 ps away from there, closing about a
# fifth of the gap each cycle, so the window starts after 10 cycles.
ref_start=5e-9
fb_start=$(calc "$ref_start + 0.05e-9")
settle_cycles=10
window_cycles=10
stop=$(calc "$ref_start + ($settle_cycles + $window_cycles)*$reference_period")
window=$(calc "$stop - $window_cycles*$reference_period")
middle=$(calc "$window + $window_cycles/2*$reference_period")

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
# Read at the detector's ports. The means of the first and the last five cycles of the window must
# agree within 20 ps, or the loop has not settled.
ports=("v(ref_clk)" "v(fb_clk)")
edges=$(figure edges phase loop.txt "${ports[@]}" --from "$window" --to "$stop" --level "$level")
[[ $edges -eq $window_cycles ]] || fail "the window holds $edges reference edges, not $window_cycles"
mean=$(figure mean_ps phase loop.txt "${ports[@]}" --from "$window" --to "$stop" --level "$level")
early=$(figure mean_ps phase loop.txt "${ports[@]}" --from "$window" --to "$middle" --level "$level")
late=$(figure mean_ps phase loop.txt "${ports[@]}" --from "$middle" --to "$stop" --level "$level")
drift=$(calc "$late - ($early)")
awk -v d="$drift" 'BEGIN { exit !(d*d < 20*20) }' || fail "the phase moved by $drift ps within the window"

# PUMP PULSES IN LOCK
"$rtmeas" widths loop.txt "v(up)" "v(dn)" --from "$window" --to "$stop" --level "$level" > widths.txt ||
    fail "no up and dn pulses in the settled window"
up_width=$(awk '$1 == "first_width_s" { printf "%.1f", $2 * 1e12 }' widths.txt)
dn_width=$(awk '$1 == "second_width_s" { printf "%.1f", $2 * 1e12 }' widths.txt)
width_difference=$(awk '$1 == "difference_s" { printf "%.1f", $2 * 1e12 }' widths.txt)

# REFERENCE SPUR
"$rtmeas" spur loop.txt "v(vctrl)" --freq "$reference_hz" --gain "$kvco" --from "$window" --to "$stop" > spur.txt ||
    fail "no vctrl ripple at 50 MHz in the settled window"
ripple=$(awk '$1 == "amplitude" { printf "%.3f", $2 * 1e6 }' spur.txt)
spur=$(awk '$1 == "spur_dbc" { printf "%.1f", $2 }' spur.txt)

oscillator_cpu=$(for name in bands line_*.cpu; do cpu_seconds "${name%.cpu}"; echo; done | awk '{ s += $1 } END { printf "%.1f", s }')
echo "oscillator: band $band (band law within $(awk '$1 == "error_pct" { printf "%.2f", $2 }' bands.law)% at codes ${codes[*]}), 600 MHz at $v600 V, Kvco $(calc "$kvco/1e6") MHz/V"
echo "settled phase at the ports: $mean ps (fb lagging is positive), drift $drift ps over the window"
echo "vctrl ripple at 50 MHz: $ripple uV"
echo "oscillator runs: $oscillator_cpu s of CPU, loop run: $(cpu_seconds loop) s of CPU"

echo "phase_error_ps = $(awk -v m="$mean" 'BEGIN { printf "%.1f", (m < 0 ? -m : m) }')"
echo "spur_dbc = $spur"
echo "up_width_ps = $up_width"
echo "dn_width_ps = $dn_width"
echo "up_dn_difference_ps = $width_difference"
echo "band_600 = $band"
echo "vctrl_600_v = $v600"
echo "kvco_mhz_per_v = $(awk -v k="$kvco" 'BEGIN { printf "%.1f", k / 1e6 }')"
