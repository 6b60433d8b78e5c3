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

# FIRST MEASUREMENT
# A short run of code 28 at the middle of the control range, with a fixed step, gives the ring's
# period at this corner. It is read while vbp and vbn still take up the ring's current, so it
# comes out a few % short, which only makes the steps and holds sized from it safe. The band it
# names is checked against a settled run before it is used.
probe_code=28
probe_step_ns=0.025
echo "$probe_code 2 10 0" > probe.plan
mapfile -t fields < <(plan_fields probe)
write_deck "$staircase" probe.sp "BIAS=$bias" "BAND=probe" "SUPPLY={vdd}" "VCTRL=$vctrl_mid" "${fields[@]}" \
    "STOP=$(plan_stop probe)n" "MAXSTEP=${probe_step_ns}n" "WAVE=probe.txt"
run_spice probe probe.txt
probe_output=$("$rtmeas" freq probe.txt "v(tap_out)" --from 6e-9 --to "$(plan_stop probe)e-9" --level "$level") ||
    fail "no ring frequency in the first run (see $PWD/probe.txt)"
probe_ns=$(awk '$1 == "period_s" { p = $2 } $1 == "cycles" { n = $2 }
    END { if (n < 2 || p <= 0) exit 1; printf "%.4f", p * 1e9 }' <<< "$probe_output") ||
    fail "fewer than 2 ring cycles in the first run (see $PWD/probe.txt)"

# The typical band law's shape through the measured period gives the others.
estimate_ns() {
    shape_ns "$1" "$probe_ns" "$probe_code"
}

# oscillator_deck NAME VCTRL PERIOD_NS writes NAME.sp, which holds each code of NAME.plan in turn
# at VCTRL, with a time step of a fiftieth of PERIOD_NS.
oscillator_deck() {
    local name=$1 vctrl=$2 step_period=$3 fields
    mapfile -t fields < <(plan_fields "$name")
    write_deck "$staircase" "$name.sp" "BIAS=$bias" "BAND=$name" "SUPPLY={vdd}" "VCTRL=$vctrl" "${fields[@]}" \
        "STOP=$(plan_stop "$name")n" "MAXSTEP=$(calc "$step_period / 50")n" "WAVE=$name.txt"
}

# band_line BAND runs BAND from rest 50 mV either side of the middle of the control range, each
# voltage in a run of its own, and writes the period's line to line.fit. Five periods are read
# from 27 ns, 23 ns after the ring starts. The two periods differ by only 12%, so a read 5 ns
# earlier, still 0.1% off, moves Kvco by 0.8%.
line_settle_ns=25
band_line() {
    local line_band=$1 vctrl name
    : > line.points
    for vctrl in $(calc "$vctrl_mid - 0.05") $(calc "$vctrl_mid + 0.05"); do
        name=line_$(vctrl_tag "$vctrl")_$line_band
        awk -v b="$line_band" -v p="$(estimate_ns "$line_band")" -v s="$line_settle_ns" 'BEGIN {
            h = 5 * p; if (h < 5) h = 5; printf "%d 2 %.3f %d\n", b, s + h, s }' > "$name.plan"
        oscillator_deck "$name" "$vctrl" "$(estimate_ns "$line_band")"
        run_spice "$name" "$name.txt"
        plan_periods "$name" "v(tap_out)" "$vctrl" >> line.points
    done
    "$rtmeas" line $(awk '{ printf "%s %.10g ", $2, 1 / $3 }' line.points) --target "$output_hz" \
        --min "$vctrl_low" --max "$vctrl_high" > line.fit || fail "no period line from $PWD/line.points"
}

# OSCILLATOR AT 600 MHZ
# The ring and vcobias run at this corner, with biasref for vmid. The first run names a band, and
# that band's line, read from rest at this corner, gives v600 and Kvco. The line is kept when v600
# lies inside the 100 mV that it spans. Otherwise its period at the middle of the range, with the
# band law's shape, names the band nearest 600 MHz there, whose line is run in its place. The ring
# is fast for some 15 ns after it starts, while vbp and vbn take up its current.
line_middle_ns() {
    awk -v v="$vctrl_mid" '$1 == "p0" { p0 = $2 } $1 == "p1" { p1 = $2 } END { printf "%.4f", (p0 + p1 * v) * 1e9 }' line.fit
}
band=$(nearest_band "$output_hz" "$probe_ns" "$probe_code")
band_line "$band"
middle_ns=$(line_middle_ns)
nearest=$(nearest_band "$output_hz" "$middle_ns" "$band")
if (( nearest != band )) &&
    ! awk -v m="$vctrl_mid" '$1 == "vctrl" { v = $2 } END { exit !(v > m - 0.05 && v < m + 0.05) }' line.fit; then
    echo "band $band reaches 600 MHz outside its line at $middle_ns ns at $vctrl_mid V, so band $nearest runs"
    band=$nearest
    band_line "$band"
    middle_ns=$(line_middle_ns)
fi
v600=$(awk '$1 == "vctrl" { printf "%.4f", $2 }' line.fit)
kvco=$(awk '$1 == "kvco_hz_per_v" { print $2 }' line.fit)
awk -v k="$kvco" 'BEGIN { exit !(k > 0) }' || fail "band $band gives a gain of $kvco Hz/V at 600 MHz"

# CLOSED LOOP
# vctrl starts at v600, and the first feedback edge lags the reference's by about 55 ps at the
# ports, near where the detector settles at tt. From there the loop closes most of a sample's own
# offset within 6 cycles. From a start with fb_clk 15 ps ahead it overshoots, and is still 5 ps
# off its final phase after 16 cycles.
ref_start=5e-9
fb_start=$(calc "$ref_start + 0.12e-9")
settle_cycles=6
window_cycles=6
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
# Read at the detector's ports. The means of the first and the last three cycles of the window must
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

oscillator_cpu=$(for name in probe line_*.cpu; do cpu_seconds "${name%.cpu}"; echo; done | awk '{ s += $1 } END { printf "%.1f", s }')
echo "oscillator: band $band ($middle_ns ns at $vctrl_mid V), 600 MHz at $v600 V, Kvco $(calc "$kvco/1e6") MHz/V"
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
