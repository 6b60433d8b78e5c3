#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init duty
template=$root/benches/duty/ring.sp
level=$(calc "$vdd/2")
targets=(300e6 600e6)
: > duty_points.txt

# bit_level CODE BIT prints the source level of one band bit
bit_level() {
    calc "$((($1 >> $2) & 1)) * $vdd"
}

# band_sources START HOLD CODE ... prints the BANDk fields of codes held in turn
band_sources() {
    local start=$1 hold=$2 bit code levels
    shift 2
    for bit in 0 1 2 3 4; do
        levels=()
        for code in "$@"; do
            levels+=("$(bit_level "$code" "$bit")")
        done
        echo "BAND$bit=$(pwl_steps "$start" "$hold" "${levels[@]}")"
    done
}

# PERIOD LAW AT THE CORNER
# Band b holds n + b half-unit legs, n the fixed legs, so its period is close to
# d0 + K(vctrl)/(n + b). Codes 4 and 28 at vdd/2 give d0 and K, and code 28 at 0.45 V gives the slope of K. A step across
# several bits upsets vbp and vbn for about 15 ns, so each step holds 22 ns and the last 10 ns
# are measured.
start=10e-9
hold=22e-9
codes=(4 28 28)
volts=("$level" "$level" 0.45)
mapfile -t bands < <(band_sources "$start" "$hold" "${codes[@]}")
write_deck "$template" law.sp "${bands[@]}" "VCTRL=$(pwl_steps "$start" "$hold" "${volts[@]}")" \
    "STOP=$(calc "$start + ${#codes[@]}*$hold")" "MAXSTEP=40p" "WAVE=law.txt"
run_spice law law.txt

echo "code vctrl period" > law_points.txt
for k in "${!codes[@]}"; do
    from=$(calc "$start + $k*$hold + 12e-9")
    to=$(calc "$start + ($k + 1)*$hold")
    period=$(figure period_s freq law.txt "v(clk_out)" --from "$from" --to "$to" --level "$level")
    echo "${codes[k]} ${volts[k]} $period" >> law_points.txt
done

# d0 and K0 from the codes at vdd/2, and the slope of K relative to K0
read -r d0 k0 slope < <(awk -v mid="$level" -v legs="$fixed_legs" '
    NR == 1 { next }
    $2 == mid { x = 1/(legs + $1); n++; sx += x; sy += $3; sxx += x*x; sxy += x*$3 }
    $1 == 28 { p[$2] = $3 }
    END {
        k = (n*sxy - sx*sy)/(n*sxx - sx*sx); d = (sy - k*sx)/n
        printf "%.6e %.6e %.6e\n", d, k, (p[mid] - p[0.45])*(legs + 28)/(mid - 0.45)/k
    }' law_points.txt)
awk -v k="$k0" -v s="$slope" 'BEGIN { exit !(k > 0 && s < 0) }' ||
    fail "the period law did not fit (see $PWD/law_points.txt)"

# choose_setting HZ prints the band and vctrl for one frequency
choose_setting() {
    awk -v f="$1" -v d="$d0" -v k="$k0" -v s="$slope" -v mid="$level" -v legs="$fixed_legs" 'BEGIN {
        b = int(k/(1/f - d) - legs + 0.5)
        if (b < 0) b = 0
        if (b > 31) b = 31
        v = mid + ((1/f - d)*(legs + b)/k - 1)/s
        printf "%d %.4f\n", b, v
    }'
}

# DUTY CYCLE
# Each frequency runs from the ring's start at 4 ns, with 16 ns to settle and 10 cycles measured.
for target in "${targets[@]}"; do
    read -r band vctrl < <(choose_setting "$target")
    awk -v v="$vctrl" 'BEGIN { exit !(v >= 0.3 && v <= 0.9) }' ||
        fail "band $band needs vctrl = $vctrl V for $target Hz"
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
