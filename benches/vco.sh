#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
mode=${1:-all}
[[ $mode == all || $mode == range ]] || { echo "vco.sh: all or range, not $mode" >&2; exit 2; }
bench_init vco
template=$root/benches/vco/staircase.sp
bands=32
jobs=4

# vmid comes from biasref, as in the IP. The drawn block's own configuration holds the ring and
# vcobias alone, and there a copy of biasref's divider gives vmid.
bias=$root/benches/vco/bias_biasref.sp
grep -qi '^\.subckt biasref ' "$SIGNOFF_NETLIST" || bias=$root/benches/vco/bias_divider.sp

# STAIRCASE
# Seven steps of vctrl over the central 80% of the control range. A step lasts a settling time
# and a number of estimated periods, and the time step is a fiftieth of the estimated period at
# the middle step. A step that holds fewer than five whole cycles stops the bench.
# The frequency lags a vctrl step by several ns, most at ss_hot and high vctrl, where vb1 in
# vcobias runs on the least current, and the ring adds a tail of about 10 ns, so each step
# settles for 12 ns before it is measured.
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
speed=$(corner_speed "$SIGNOFF_TEMP")
typical() {
    awk -v b="$1" -v s="$speed" -v list="${points[*]}" -v mid="$vctrl_mid" -v n="$fixed_legs" 'BEGIN {
        split(list, v, " "); for (k = 1; k <= 7; k++) printf "%.4f ", (29.8 * (1 - 0.77 * (v[k] - mid)) / (n + b) + 0.2) / s }'
}
echo "band vctrl freq_mhz period_ns" > staircase.txt
# shellcheck disable=SC2046
band_deck 0 9 $(typical 0)
# shellcheck disable=SC2046
band_deck $((bands - 1)) 9 $(typical $((bands - 1)))
run_side_by_side $jobs band0 band$((bands - 1))
measure_band 0
measure_band $((bands - 1))

# The drawn block's configuration holds the range's ends alone, which bands 0 and 31 set.
if [[ $mode == range ]]; then
    cpu=$(for name in band*.cpu; do cpu_seconds "${name%.cpu}"; echo; done | awk '{ s += $1 } END { printf "%.0f", s }')
    echo "ngspice CPU $cpu s over 2 runs" > vco.log
    awk -v last=$((bands - 1)) 'NR > 1 && $1 == 0 && (low == "" || $3 < low) { low = $3 }
        NR > 1 && $1 == last && (high == "" || $3 > high) { high = $3 }
        END { if (low == "" || high == "") exit 1; printf "f_low_mhz = %.2f\nf_high_mhz = %.2f\n", low, high }' \
        staircase.txt || fail "no points of band 0 or band $((bands - 1))"
    exit 0
fi

names=()
for ((band = 1; band < bands - 1; band++)); do
    periods=$("$rtmeas" band-estimate staircase.txt --legs "$fixed_legs" --first 0 --last $((bands - 1)) \
        --band "$band") || fail "no law estimate for band $band"
    # shellcheck disable=SC2046
    band_deck "$band" 6.5 $(awk '$1 == "period_ns" { printf "%.4f ", $2 }' <<< "$periods")
    names+=("band$band")
done
run_side_by_side $jobs "${names[@]}"
for ((band = 1; band < bands - 1; band++)); do
    measure_band "$band"
done
{ head -1 staircase.txt; tail -n +2 staircase.txt | sort -n -k1,1 -k2,2; } > sorted.txt
mv sorted.txt staircase.txt
awk 'BEGIN { print "band,vctrl_v,freq_mhz" } NR > 1 { print $1 "," $2 "," $3 }' staircase.txt > tuning.csv

# RANGE, OVERLAP, LINEARITY AND 600 MHZ
# Overlap counts the adjacent bands that both reach into 300 to 600 MHz. The 600 MHz band is the
# one that meets it nearest vctrl_mid, and band 16 at vctrl_mid is printed as a check.
"$rtmeas" tuning staircase.txt --floor 300 --ceiling 600 --target 600 --centre "$vctrl_mid" \
    --lo "$(calc "$vctrl_low - 0.005")" --hi "$(calc "$vctrl_high + 0.005")" --probe-band 16 > summary.txt ||
    fail "no band holds 600 MHz, or no adjacent bands meet 300 to 600 MHz"
summary_value() {
    awk -v n="$1" -v f="$2" '$1 == n { printf f, $2 }' summary.txt
}
f_low=$(summary_value f_low_mhz %.2f)
f_high=$(summary_value f_high_mhz %.2f)
overlap=$(summary_value overlap_pct %.2f)
worst=$(summary_value worst_linearity_pct %.3f)
kvco=$(summary_value kvco_mhz_per_v %.1f)
band_600=$(summary_value band %d)
vctrl_600=$(summary_value vctrl %.4f)
f_mid=$(summary_value probe_mhz %.2f)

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
