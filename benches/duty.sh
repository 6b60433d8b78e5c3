#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init duty
source "$root/benches/duty/law.sh"
template=$root/benches/duty/ring.sp
level=$(calc "$vdd/2")
targets=(300e6 600e6)
: > duty_points.txt

period_law

# DUTY CYCLE
# Each frequency runs from the ring's start at 4 ns, with 16 ns to settle and 10 cycles measured.
for target in "${targets[@]}"; do
    read -r band vctrl < <(choose_setting "$target")
    check_setting "$target" "$band" "$vctrl"
    name=duty_$(calc "$target/1e6")
    settle=20e-9
    stop=$(calc "$settle + 10.5/$target")
    mapfile -t bands < <(band_sources 0 1 "$band")
    write_deck "$template" "$name.sp" "${bands[@]}" "VCTRL=$vctrl" "STOP=$stop" \
        "MAXSTEP=$(calc "1/$target/50")" "WAVE=$name.txt"
    run_spice "$name" "$name.txt"

    hz=$(figure frequency_hz freq "$name.txt" "v(clk_out)" --from "$settle" --to "$stop" --level "$level")
    awk -v f="$hz" -v t="$target" 'BEGIN { e = f/t - 1; exit !(e*e <= 0.05*0.05) }' ||
        fail "band $band at $vctrl V runs at $hz Hz, more than 5% off $target Hz"
    duty=$(figure duty_pct duty "$name.txt" "v(clk_out)" --from "$settle" --to "$stop" --level "$level")
    echo "$target $band $vctrl $hz $duty $(cpu_seconds "$name")" >> duty_points.txt
done

# FIGURES
awk '{ printf "duty at %d MHz: %.2f %% (band %d, vctrl %s V, %.1f MHz)\n", $1/1e6, $5, $2, $3, $4/1e6 }' duty_points.txt
echo "CPU: law $(cpu_seconds law) s, duty runs $(awk '{ printf "%s s ", $6 }' duty_points.txt)"
awk '{ d = $5 - 50; if (d*d >= worst) { worst = d*d; value = $5 } } END { printf "duty_pct = %.2f\n", value }' duty_points.txt
