#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init vco
template=$root/benches/vco/staircase.sp
bands=32
jobs=2

# vmid comes from biasref, as in the IP. The drawn block's own configuration holds the ring and
# vcobias alone, and there a copy of biasref's divider gives vmid.
bias=$root/benches/vco/bias_biasref.sp
grep -qi '^\.subckt biasref ' "$SIGNOFF_NETLIST" || bias=$root/benches/vco/bias_divider.sp

# STAIRCASE
# Seven steps of vctrl over the central 80% of the control range. A step lasts a settling time
# and a number of estimated periods, and the time step is a fiftieth of the estimated period at
# the middle step. A step that holds fewer than five whole cycles stops the bench.
# The frequency lags a vctrl step by several ns, most at ss_hot and high vctrl, where vb1 in
# vcobias runs on the least current, and the ring adds a tail of about 10 ns. 12 ns of settling
# read 2.79% period error at ss_hot for band 16, against 2.56% with 40 ns, 3.04% with 8 ns and
# much more with the 2.5 ns first tried.
points=("${vctrl_steps[@]}")
start_ns=6
settle_ns=12

# bit_level CODE BIT prints the source level of one band bit
bit_level() {
    calc "$((($1 >> $2) & 1)) * $vdd"
}

# band_deck BAND CYCLES P0 ... P6 writes bandB.sp for periods estimated in ns, and keeps the
# step times in bandB.timing
band_deck() {
    local band=$1 cycles=$2 times pwl stop
    shift 2
    times=$(awk -v a=$start_ns -v s=$settle_ns -v c="$cycles" -v list="$*" 'BEGIN {
        n = split(list, p, " "); t = a
        for (k = 1; k <= n; k++) { printf "%.4f ", t; t += s + c * p[k] }
        printf "%.4f", t }')
    echo "$times" > "band$band.timing"
    stop=${times##* }
    pwl=$(awk -v times="$times" -v list="${points[*]}" 'BEGIN {
        n = split(times, t, " "); split(list, v, " ")
        printf "pwl(0 %s", v[1]
        for (k = 2; k < n; k++) printf " %.4fn %s %.4fn %s", t[k] - 0.2, v[k - 1], t[k], v[k]
        printf ")" }')
    write_deck "$template" "band$band.sp" "BIAS=$bias" "BAND=$band" "SUPPLY={vdd}" "VCTRL=$pwl" \
        "BAND0=$(bit_level "$band" 0)" "BAND1=$(bit_level "$band" 1)" "BAND2=$(bit_level "$band" 2)" \
        "BAND3=$(bit_level "$band" 3)" "BAND4=$(bit_level "$band" 4)" \
        "STOP=${stop}n" "MAXSTEP=$(calc "$4 / 50")n" "WAVE=band$band.txt"
}

# measure_band BAND appends 'band vctrl freq_mhz period_ns' rows to staircase.txt
measure_band() {
    local band=$1 times k from to output
    read -r -a times < "band$band.timing"
    for k in "${!points[@]}"; do
        from=$(calc "${times[k]} + $settle_ns")
        to=${times[k + 1]}
        output=$("$rtmeas" freq "band$band.txt" "v(tap_out)" --from "${from}n" --to "${to}n") ||
            fail "band $band at ${points[k]} V: no frequency"
        awk -v b="$band" -v v="${points[k]}" '$1 == "frequency_hz" { f = $2 } $1 == "cycles" { c = $2 }
            END { if (c < 5) exit 1; printf "%d %s %.6f %.6f\n", b, v, f / 1e6, 1e3 / (f / 1e6) }' <<< "$output" \
            >> staircase.txt || fail "band $band at ${points[k]} V: fewer than 5 cycles"
    done
}

# FIRST AND LAST BANDS
# Their periods come from the typical law scaled for process, temperature and supply, with nine
# periods a step for margin. The two bands then fix the law a(v)/(n + b) + c(v) at every step,
# n the fixed legs, which sets the steps of the other bands.
speed=$(awk -v p="${SIGNOFF_PROCESS:-tt}" -v t="$SIGNOFF_TEMP" -v v="$vdd" 'BEGIN {
    s = (p == "ss") ? 0.8 : (p == "ff") ? 1.2 : 1
    printf "%.4f", s * (1 - 0.0025 * (t - 27)) * (1 + 1.2 * (v - 1.2)) }')
typical() {
    awk -v b="$1" -v s="$speed" -v list="${points[*]}" -v mid="$vctrl_mid" -v n="$fixed_legs" 'BEGIN {
        split(list, v, " "); for (k = 1; k <= 7; k++) printf "%.4f ", (29.8 * (1 - 0.77 * (v[k] - mid)) / (n + b) + 0.2) / s }'
}
: > staircase.txt
# shellcheck disable=SC2046
band_deck 0 9 $(typical 0)
# shellcheck disable=SC2046
band_deck $((bands - 1)) 9 $(typical $((bands - 1)))
run_side_by_side $jobs band0 band$((bands - 1))
measure_band 0
measure_band $((bands - 1))

estimate() {
    awk -v b="$1" -v last=$((bands - 1)) -v legs="$fixed_legs" '
        $1 == 0 { p0[$2] = $4 } $1 == last { p1[$2] = $4; order[++n] = $2 }
        END {
            for (k = 1; k <= n; k++) {
                v = order[k]; a = (p0[v] - p1[v]) / (1 / legs - 1 / (legs + last)); c = p0[v] - a / legs
                printf "%.4f ", a / (legs + b) + c
            }
        }' staircase.txt
}
names=()
for ((band = 1; band < bands - 1; band++)); do
    # shellcheck disable=SC2046
    band_deck "$band" 6.5 $(estimate "$band")
    names+=("band$band")
done
run_side_by_side $jobs "${names[@]}"
for ((band = 1; band < bands - 1; band++)); do
    measure_band "$band"
done
sort -n -k1,1 -k2,2 staircase.txt -o staircase.txt

# LINEARITY
for ((band = 0; band < bands; band++)); do
    awk -v b="$band" 'BEGIN { print "vctrl period" } $1 == b { print $2, $4 }' staircase.txt > "period$band.txt"
    figure error_pct linearity "period$band.txt" vctrl period --lo "$(calc "$vctrl_low - 0.005")" --hi "$(calc "$vctrl_high + 0.005")" > "linearity$band.txt"
done
awk 'BEGIN { print "band,vctrl_v,freq_mhz" } { print $1 "," $2 "," $3 }' staircase.txt > tuning.csv

# RANGE, OVERLAP AND 600 MHZ
summary=$(for ((band = 0; band < bands; band++)); do echo "error $band $(cat "linearity$band.txt")"; done
    cat staircase.txt)
read -r f_low f_high overlap worst kvco band_600 vctrl_600 f_mid < <(awk -v last=$((bands - 1)) -v centre="$vctrl_mid" '
    $1 == "error" { if ($3 > worst) worst = $3; next }
    {
        b = $1
        if (!(b in lo) || $3 < lo[b]) lo[b] = $3
        if (!(b in hi) || $3 > hi[b]) hi[b] = $3
        n[b]++; v[b, n[b]] = $2; f[b, n[b]] = $3
        if (b == 16 && $2 == centre) mid = $3
    }
    END {
        overlap = -1
        for (b = 0; b < last; b++) {
            if (hi[b] < 300 || lo[b] > 600 || hi[b + 1] < 300 || lo[b + 1] > 600) continue
            span = hi[b] - lo[b]; if (hi[b + 1] - lo[b + 1] < span) span = hi[b + 1] - lo[b + 1]
            pct = 100 * (hi[b] - lo[b + 1]) / span
            if (overlap < 0 || pct < overlap) overlap = pct
        }
        best = -1
        for (b = 0; b <= last; b++) {
            for (k = 1; k < n[b]; k++) {
                f0 = f[b, k]; f1 = f[b, k + 1]
                if ((f0 - 600) * (f1 - 600) > 0) continue
                slope = (f1 - f0) / (v[b, k + 1] - v[b, k])
                vc = v[b, k] + (600 - f0) / slope
                if (best < 0 || (vc - centre) ^ 2 < (best_v - centre) ^ 2) { best = b; best_v = vc; best_k = slope }
            }
        }
        if (overlap < 0 || best < 0 || mid == "") exit 1
        printf "%.2f %.2f %.2f %.3f %.1f %d %.4f %.2f\n", lo[0], hi[last], overlap, worst, best_k, best, best_v, mid
    }' <<< "$summary") || fail "no band holds 600 MHz, or no adjacent bands meet 300 to 600 MHz"

# SUPPLY PUSHING
# The 600 MHz band and vctrl with the supply 30 mV below and then 30 mV above its corner value.
# vmid moves with the supply, as it does in the IP.
push_ns=$(calc "5 + 12 * 1e3 / 600")
low=$(calc "$vdd - 0.03")
high=$(calc "$vdd + 0.03")
edge=$(calc "$start_ns + $push_ns")
write_deck "$template" push.sp "BIAS=$bias" "BAND=$band_600" "VCTRL=$vctrl_600" \
    "SUPPLY=pwl(0 $low ${edge}n $low $(calc "$edge + 0.5")n $high)" \
    "BAND0=$(bit_level "$band_600" 0)" "BAND1=$(bit_level "$band_600" 1)" "BAND2=$(bit_level "$band_600" 2)" \
    "BAND3=$(bit_level "$band_600" 3)" "BAND4=$(bit_level "$band_600" 4)" \
    "STOP=$(calc "$edge + $push_ns")n" "MAXSTEP=$(calc "1e3 / 650 / 50")n" "WAVE=push.txt"
run_spice push push.txt
f_minus=$(figure frequency_hz freq push.txt "v(tap_out)" --from "$(calc "$start_ns + 5")n" --to "${edge}n")
f_plus=$(figure frequency_hz freq push.txt "v(tap_out)" --from "$(calc "$edge + 5")n" --to "$(calc "$edge + $push_ns")n")
push=$(calc "200 * ($f_plus - $f_minus) / ($f_plus + $f_minus) / 0.06")

cpu=$(for name in band*.cpu push.cpu; do cpu_seconds "${name%.cpu}"; echo; done | awk '{ s += $1 } END { printf "%.0f", s }')
echo "ngspice CPU $cpu s over $((bands + 1)) runs" > vco.log

# FIGURES
echo "f_low_mhz = $f_low"
echo "f_high_mhz = $f_high"
echo "overlap_pct = $overlap"
echo "period_error_pct = $worst"
echo "kvco_mhz_per_v = $kvco"
echo "band_600 = $band_600"
echo "vctrl_600 = $vctrl_600"
echo "push_pct_per_v = $push"
echo "f_band16_vmid_mhz = $f_mid"
