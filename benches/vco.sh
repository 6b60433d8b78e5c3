#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rtmeas=${RTMEAS:-$root/build/bin/rtmeas}
template=$root/benches/vco/staircase.sp
dir=$SIGNOFF_DIR
log=$dir/vco.log
: > "$log"

fail() {
    echo "vco: $*" >&2
    exit 1
}

[ -x "$rtmeas" ] || fail "no rtmeas at $rtmeas (make meas)"
[ -f "$SIGNOFF_HEADER" ] && [ -f "$SIGNOFF_NETLIST" ] || fail "header or netlist missing"

# KIT MODELS AND ONE THREAD PER RUN
if [ ! -f "$dir/.spiceinit" ]; then
    osdi=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/osdi
    {
        echo "set num_threads=1"
        echo "set ng_nomodcheck"
        for model in mosvar psp103 psp103_nqs r3_cmc; do echo "osdi $osdi/$model.osdi"; done
    } > "$dir/.spiceinit"
fi

# STAIRCASE
# Eleven steps of vctrl from 0.30 to 0.90 V. A step lasts a settling time and eleven periods at
# vctrl = 0.30 V, and the time step is a fiftieth of the period at 0.90 V. Both periods are
# estimated from the typical band law, scaled by process, temperature and supply, and a step
# that holds fewer than five whole cycles stops the bench.
steps=11
vstart=0.30
vstep=0.06
start_ns=5
settle_ns=3
speed=$(awk -v p="${SIGNOFF_PROCESS:-tt}" -v t="$SIGNOFF_TEMP" -v v="$SIGNOFF_VDD" 'BEGIN {
    s = (p == "ss") ? 0.8 : (p == "ff") ? 1.2 : 1
    printf "%.4f", s * (1 - 0.0025 * (t - 27)) * (1 + 1.2 * (v - 1.2)) }')
period_ns() {
    awk -v b="$1" -v s="$2" -v f="$speed" 'BEGIN { printf "%.4f", s / f * (0.12 + 23 / (4 + b)) }'
}

write_deck() {
    local band=$1 step_ns tmax_ns tstop_ns pwl
    step_ns=$(awk -v p="$(period_ns "$band" 1.15)" -v s=$settle_ns 'BEGIN { printf "%.3f", s + 11 * p }')
    tmax_ns=$(awk -v p="$(period_ns "$band" 0.6)" 'BEGIN { printf "%.4f", p / 50 }')
    tstop_ns=$(awk -v a=$start_ns -v s="$step_ns" -v n=$steps 'BEGIN { printf "%.3f", a + n * s }')
    # Each step ramps in 0.2 ns.
    pwl=$(awk -v a=$start_ns -v s="$step_ns" -v n=$steps -v v0=$vstart -v d=$vstep 'BEGIN {
        printf "0 %.2f", v0
        for (k = 1; k < n; k++) printf " %.4fn %.2f %.4fn %.2f", a + k * s, v0 + (k - 1) * d, a + k * s + 0.2, v0 + k * d }')
    echo "$band $step_ns $tstop_ns" > "$dir/band$band.timing"
    sed -e "s#@BAND@#$band#" \
        -e "s#@HEADER@#$SIGNOFF_HEADER#" -e "s#@NETLIST@#$SIGNOFF_NETLIST#" \
        -e "s#@VCTRL@#$pwl#" \
        -e "s#@BAND0@#{$(( band & 1 ? 1 : 0 )) * vdd}#" \
        -e "s#@BAND1@#{$(( band & 2 ? 1 : 0 )) * vdd}#" \
        -e "s#@BAND2@#{$(( band & 4 ? 1 : 0 )) * vdd}#" \
        -e "s#@BAND3@#{$(( band & 8 ? 1 : 0 )) * vdd}#" \
        -e "s#@TSTEP@#${tmax_ns}n#" -e "s#@TSTOP@#${tstop_ns}n#" -e "s#@TMAX@#${tmax_ns}n#" \
        -e "s#@OUT@#band$band.txt#" \
        "$template" > "$dir/band$band.sp"
}

run_band() {
    cd "$dir"
    rm -f "band$1.txt"
    ngspice -b "band$1.sp" > "band$1.log" 2>&1
}
export -f run_band
export dir

for band in $(seq 0 15); do write_deck "$band"; done
start=$(date +%s)
seq 15 -1 0 | xargs -P 4 -I{} bash -c 'run_band {}' || fail "an ngspice run failed (see $dir/band*.log)"
echo "wall $(( $(date +%s) - start )) s" >> "$log"

# MEASUREMENT
# One row per band and step: band, vctrl, frequency in MHz, period in ns.
table=$dir/staircase.txt
: > "$table"
for band in $(seq 0 15); do
    data=$dir/band$band.txt
    [ -s "$data" ] || fail "band $band wrote no waveform"
    read -r _ step_ns tstop_ns < "$dir/band$band.timing"
    last=$(tail -n 1 "$data" | awk '{ print $1 * 1e9 }')
    awk -v l="$last" -v s="$tstop_ns" 'BEGIN { exit !(l >= s - 0.01) }' || fail "band $band stopped at $last ns"
    for ((k = 0; k < steps; k++)); do
        from=$(awk -v a=$start_ns -v s="$step_ns" -v k=$k -v d=$settle_ns 'BEGIN { printf "%.4f", a + k * s + d }')
        to=$(awk -v a=$start_ns -v s="$step_ns" -v k=$k 'BEGIN { printf "%.4f", a + (k + 1) * s }')
        out=$("$rtmeas" freq "$data" "v(tap_out)" --from "${from}n" --to "${to}n") ||
            fail "band $band step $k: no frequency"
        echo "band $band step $k $out" | tr '\n' ' ' >> "$log"; echo >> "$log"
        awk -v b=$band -v v="$(awk -v a=$vstart -v d=$vstep -v k=$k 'BEGIN { printf "%.2f", a + k * d }')" \
            '$1 == "frequency_hz" { f = $2 } $1 == "cycles" { c = $2 }
             END { if (c < 5) exit 1; printf "%d %s %.6f %.6f\n", b, v, f / 1e6, 1e3 / (f / 1e6) }' <<< "$out" >> "$table" ||
            fail "band $band step $k: fewer than 5 cycles"
    done
    awk -v b=$band 'BEGIN { print "vctrl period" } $1 == b { print $2, $4 }' "$table" > "$dir/period$band.txt"
    "$rtmeas" linearity "$dir/period$band.txt" vctrl period --lo 0.355 --hi 0.845 > "$dir/linearity$band.txt" ||
        fail "band $band: no linearity"
done

# TUNING CURVES
awk 'BEGIN { print "band,vctrl_v,freq_mhz" } { print $1 "," $2 "," $3 }' "$table" > "$dir/tuning.csv"

# FIGURES
# Ranges and fits use the central 80% of the control range (0.36 to 0.84 V).
errors=$(for band in $(seq 0 15); do awk -v b=$band '$1 == "error_pct" { print b, $2 }' "$dir/linearity$band.txt"; done)
[ "$(wc -l <<< "$errors")" -eq 16 ] || fail "linearity missing for a band"
awk -v errors="$errors" '
    $2 >= 0.355 && $2 <= 0.845 {
        b = $1
        if (!(b in lo) || $3 < lo[b]) lo[b] = $3
        if (!(b in hi) || $3 > hi[b]) hi[b] = $3
        n[b]++; v[b, n[b]] = $2; f[b, n[b]] = $3
    }
    END {
        split(errors, e, "\n")
        worst = 0
        for (i in e) { split(e[i], x, " "); if (x[2] > worst) worst = x[2] }
        overlap = -1
        for (b = 0; b < 15; b++) {
            if (hi[b] < 300 || lo[b] > 600 || hi[b + 1] < 300 || lo[b + 1] > 600) continue
            span = hi[b] - lo[b]; if (hi[b + 1] - lo[b + 1] < span) span = hi[b + 1] - lo[b + 1]
            pct = 100 * (hi[b] - lo[b + 1]) / span
            if (overlap < 0 || pct < overlap) overlap = pct
        }
        best = -1
        for (b = 0; b < 16; b++) {
            for (k = 1; k < n[b]; k++) {
                f0 = f[b, k]; f1 = f[b, k + 1]
                if ((f0 - 600) * (f1 - 600) > 0) continue
                slope = (f1 - f0) / (v[b, k + 1] - v[b, k])
                vc = v[b, k] + (600 - f0) / slope
                if (best < 0 || (vc - 0.6) ^ 2 < (best_v - 0.6) ^ 2) { best = b; best_v = vc; best_k = slope }
            }
        }
        if (overlap < 0 || best < 0) exit 1
        printf "f_low_mhz = %.2f\n", lo[0]
        printf "f_high_mhz = %.2f\n", hi[15]
        printf "overlap_pct = %.2f\n", overlap
        printf "period_error_pct = %.3f\n", worst
        printf "kvco_mhz_per_v = %.1f\n", best_k
        printf "band_600 = %d\n", best
        printf "vctrl_600 = %.3f\n", best_v
    }' "$table" || fail "no band holds 600 MHz or no adjacent bands meet 300 to 600 MHz"
