#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init duty
source "$root/benches/duty/law.sh"
template=$root/benches/duty/ring.sp
level=$(calc "$vdd/2")
targets=(300e6 600e6)
: > duty_points.txt

# FIRST MEASUREMENT
# Code 16 at vdd/2, read from 3 to 16 ns after the ring starts with a fixed step. A window of 5 ns
# held a single edge at ss_hot. The ring still runs a few % fast then, which is close enough to
# name a band for each frequency, because every band is checked by its own settled run before its
# duty cycle is taken.
probe_code=16
mapfile -t bands < <(band_sources 0 1 "$probe_code")
write_deck "$template" probe.sp "${bands[@]}" "VCTRL=$level" "STOP=20e-9" "MAXSTEP=50p" "WAVE=probe.txt"
run_spice probe probe.txt
probe_ns=$(calc "1e9 * $(figure period_s freq probe.txt "v(clk_out)" --from 7e-9 --to 20e-9 --level "$level")")

# duty_run NAME BAND VCTRL HZ runs BAND at VCTRL from the ring's start at 4 ns, with 16 ns to settle
# and 4 cycles of HZ measured, and sets stop and hz. At tt single cycles from 13 ns after the start
# read within 0.15 points of each other.
duty_run() {
    local name=$1 run_band=$2 run_vctrl=$3 target=$4 bands
    stop=$(calc "$settle + 4.5/$target")
    mapfile -t bands < <(band_sources 0 1 "$run_band")
    write_deck "$template" "$name.sp" "${bands[@]}" "VCTRL=$run_vctrl" "STOP=$stop" \
        "MAXSTEP=$(calc "1/$target/50")" "WAVE=$name.txt"
    run_spice "$name" "$name.txt"
    hz=$(figure frequency_hz freq "$name.txt" "v(clk_out)" --from "$settle" --to "$stop" --level "$level")
}

off_target() {
    awk -v f="$1" -v t="$2" 'BEGIN { e = f/t - 1; exit !(e*e > 0.05*0.05) }'
}

# DUTY CYCLE
# Each frequency runs at vdd/2 on the band named by the last settled period, the first run's for
# 300 MHz. A band that lands more than 5% off its frequency names its neighbour from its own
# period, which then runs in its place. An end band that still lands off runs 0.1 V towards its
# frequency, and then at the control voltage that the two runs' period line gives.
reference_code=$probe_code
reference_ns=$probe_ns
settle=20e-9
for target in "${targets[@]}"; do
    band=$(nearest_band "$target" "$reference_ns" "$reference_code")
    vctrl=$level
    name=duty_$(calc "$target/1e6")
    duty_run "$name" "$band" "$vctrl" "$target"
    next_band=$(nearest_band "$target" "$(calc "1e9/$hz")" "$band")
    if off_target "$hz" "$target" && (( next_band != band )); then
        echo "band $band runs at $hz Hz, so band $next_band runs in its place"
        band=$next_band
        name=${name}_band$band
        duty_run "$name" "$band" "$vctrl" "$target"
    fi
    if off_target "$hz" "$target"; then
        first_hz=$hz
        vctrl=$(calc "$level + ($hz > $target ? -0.1 : 0.1)")
        for step in line target; do
            awk -v v="$vctrl" -v low="$vctrl_low" -v high="$vctrl_high" 'BEGIN { exit !(v >= low && v <= high) }' ||
                fail "band $band needs vctrl = $vctrl V for $target Hz"
            echo "band $band runs at $hz Hz, so it runs at $vctrl V"
            name=duty_$(calc "$target/1e6")_$(vctrl_tag "$vctrl")
            duty_run "$name" "$band" "$vctrl" "$target"
            [[ $step == line ]] || break
            vctrl=$(awk -v f0="$first_hz" -v v0="$level" -v f1="$hz" -v v1="$vctrl" -v t="$target" \
                'BEGIN { p0 = 1/f0; p1 = 1/f1; printf "%.4f", v0 + (1/t - p0) * (v1 - v0) / (p1 - p0) }')
        done
    fi
    ! off_target "$hz" "$target" || fail "band $band at $vctrl V runs at $hz Hz, more than 5% off $target Hz"
    if [[ $vctrl == "$level" ]]; then
        reference_code=$band
        reference_ns=$(calc "1e9/$hz")
    fi

    duty=$(figure duty_pct duty "$name.txt" "v(clk_out)" --from "$settle" --to "$stop" --level "$level")
    echo "$target $band $vctrl $hz $duty $(cpu_seconds "$name")" >> duty_points.txt
done

# FIGURES
awk '{ printf "duty at %d MHz: %.2f %% (band %d, vctrl %s V, %.1f MHz)\n", $1/1e6, $5, $2, $3, $4/1e6 }' duty_points.txt
echo "CPU: first run $(cpu_seconds probe) s, duty runs $(for run in duty_*.cpu; do cpu_seconds "${run%.cpu}"; echo -n " s "; done)"
awk '{ d = $5 - 50; if (d*d >= worst) { worst = d*d; value = $5 } } END { printf "duty_pct = %.2f\n", value }' duty_points.txt
