#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init restart
templates=$root/benches/restart
jobs=${BENCH_JOBS:-2}
fit_points=("${vctrl_steps[1]}" "${vctrl_steps[5]}")
# Every level, or the levels given as arguments.
levels=(0 1 2 3 4 5 6)
(( $# == 0 )) || levels=("$@")
for level in "${levels[@]}"; do
    [[ $level =~ ^[0-6]$ ]] || fail "no level $level"
done

bit_level() {
    calc "$((($1 >> $2) & 1)) * $vdd"
}

band_fields() {
    local bit
    for bit in 0 1 2 3 4; do
        echo "BAND$bit=$(bit_level "$1" "$bit")"
    done
}

# PERIOD LAW
# Two bands, near 300 and 600 MHz by the typical law, each at two control voltages. The four
# periods fix P (n + b) = a + a' v + (c + c' v)(n + b), n the fixed legs, which holds the ring's
# fixed delay as well.
speed=$(corner_speed "$SIGNOFF_TEMP")
typical_band() {
    awk -v t="$1" -v s="$speed" -v n="$fixed_legs" 'BEGIN {
        for (b = 0; b < 32; b++) { p = (29.8 / (n + b) + 0.2) / s; d = (p - 1e3 / t) ^ 2; if (b == 0 || d < best) { best = d; band = b } }
        print band }'
}
fit_bands=("$(typical_band 300)" "$(typical_band 600)")
[[ ${fit_bands[0]} != "${fit_bands[1]}" ]] || fit_bands[1]=$((fit_bands[0] + 8))
names=()
for band in "${fit_bands[@]}"; do
    for vctrl in "${fit_points[@]}"; do
        name=fit_${band}_$vctrl
        write_deck "$templates/oscillator.sp" "$name.sp" "BAND=$band" "VCTRL=$vctrl" $(band_fields "$band") \
            "STOP=40n" "MAXSTEP=$(calc "(29.8 / ($fixed_legs + $band) + 0.2) / $speed / 50")n" "WAVE=$name.txt"
        names+=("$name")
    done
done
run_side_by_side $jobs "${names[@]}"

# The ring starts near 4.5 ns and runs fast for about 20 ns while its stage supplies settle.
: > law.txt
for band in "${fit_bands[@]}"; do
    for vctrl in "${fit_points[@]}"; do
        echo "$band $vctrl $(figure period_s freq "fit_${band}_$vctrl.txt" "v(tap_div)" --from 25n --to 40n)" >> law.txt
    done
done

# BAND AND VCTRL FOR EACH LEVEL
# The band whose vctrl for the level is nearest vmid (0.6 V), inside the central 80% of the
# control range, as the band search would choose it.
choose() {
    awk -v target="$1" -v low="$vctrl_low" -v high="$vctrl_high" -v legs="$fixed_legs" '
        { b[NR] = $1; v[NR] = $2; p[NR] = $3 * 1e9 }
        END {
            # per band: p (n + b) = A + A1 v, with A and A1 linear in (n + b)
            for (i = 1; i <= 3; i += 2) {
                n = legs + b[i]; slope[i] = (p[i + 1] - p[i]) * n / (v[i + 1] - v[i]); base[i] = p[i] * n - slope[i] * v[i]
            }
            n1 = legs + b[1]; n3 = legs + b[3]
            for (band = 0; band < 32; band++) {
                n = legs + band
                a = base[1] + (base[3] - base[1]) * (n - n1) / (n3 - n1)
                a1 = slope[1] + (slope[3] - slope[1]) * (n - n1) / (n3 - n1)
                x = (1e3 / target * n - a) / a1
                if (x < low || x > high) continue
                if (best == "" || (x - 0.6) ^ 2 < (best_x - 0.6) ^ 2) { best = band; best_x = x }
            }
            if (best == "") exit 1
            printf "%d %.4f\n", best, best_x
        }' law.txt
}

# RESTARTS
# Reference edges every 20 ns from 1 ns. The controller raises ring_en and div_sync 1 ns after
# the edge at 1 ns, the retime flip-flops take them at 21 ns, cp_en rises 1 ns after the falling
# edge at 31 ns, and the edge at 41 ns is the first that the detector compares.
first_edge=1
start=2
release=32
compared=41
stop=73
names=()
for level in "${levels[@]}"; do
    ndiv=$((6 + level))
    target=$((300 + 50 * level))
    read -r band vctrl < <(choose "$target") || fail "no band reaches $target MHz inside $vctrl_low to $vctrl_high V"
    echo "$level $ndiv $target $band $vctrl" > "level$level.choice"
    fields=()
    for bit in 0 1 2 3; do
        fields+=("NDIV$bit=$(bit_level "$ndiv" "$bit")")
    done
    write_deck "$templates/restart.sp" "level$level.sp" "LEVEL=$level" "BAND=$band" "VCTRL=$vctrl" \
        $(band_fields "$band") "${fields[@]}" "FIRST_EDGE=${first_edge}n" \
        "START=${start}n" "START_END=$(calc "$start + 0.1")n" \
        "RELEASE=${release}n" "RELEASE_END=$(calc "$release + 0.1")n" \
        "STOP=${stop}n" "MAXSTEP=$(calc "1e3 / $target / 50")n" "WAVE=level$level.txt"
    names+=("level$level")
done
run_side_by_side $jobs "${names[@]}"

# MEASUREMENT
# The first feedback edge comes (N - 0.2) ring periods after the enable, since stage 3 first
# rises eight stage delays after it, so the skew is corrected by that many times the difference
# between the steady period and the target's. The steady period is taken from 10 ns after the
# first feedback edge, when the stage supplies have nearly settled.
half=$(calc "$vdd / 2")
# first_rise FILE SIGNAL FROM prints the first rising edge, or nothing when there is none
first_rise() {
    { "$rtmeas" edges "$1" "$2" --from "$3" --level "$half" || true; } | awk '$1 == "edge" { print $2; exit }'
}
: > skew.txt
for level in "${levels[@]}"; do
    read -r _ ndiv target band vctrl < "level$level.choice"
    wave=level$level.txt
    fb=$(first_rise "$wave" "v(xpfd.ck_fb)" 0)
    ref=$(first_rise "$wave" "v(xpfd.ck_ref)" "$(calc "$compared - 2")n")
    [[ -n $fb && -n $ref ]] || fail "level $level: no feedback or no reference edge at the detector"
    awk -v t="$fb" -v s="$release" 'BEGIN { exit !(t > s * 1e-9) }' ||
        fail "level $level: a feedback edge at $fb s came before the detector was released"
    period=$(figure period_s freq "$wave" "v(tap_div)" --from "$(calc "$fb + 10e-9")" --to "${stop}n" --level "$half")
    second=$(first_rise "$wave" "v(xpfd.ck_fb)" "$(calc "$fb + 1e-9")")
    [[ -n $second ]] || fail "level $level: no second feedback edge"
    awk -v p="$period" -v t="$target" 'BEGIN { e = p * t * 1e6 - 1; exit !(e < 0.03 && e > -0.03) }' ||
        fail "level $level: the ring ran at $(calc "1e-6 / $period") MHz against $target MHz"
    awk -v a="$fb" -v b="$second" -v p="$period" -v n="$ndiv" 'BEGIN { c = (b - a) / p; exit !(c > n - 0.5 && c < n + 0.5) }' ||
        fail "level $level: the divider did not count $ndiv"

    # first up and dn pulses after the release
    widths=()
    for signal in up dn; do
        rise=$(first_rise "$wave" "v($signal)" "${release}n")
        [[ -n $rise ]] || fail "level $level: no first $signal pulse"
        fall=$({ "$rtmeas" edges "$wave" "v($signal)" --fall --from "$rise" --level "$half" || true; } |
            awk '$1 == "edge" { print $2; exit }')
        [[ -n $fall ]] || fail "level $level: the first $signal pulse did not end"
        widths+=("$(calc "$fall - $rise")")
    done
    skew=$(calc "($fb - $ref - ($ndiv - 0.2) * ($period - 1e-6 / $target)) * 1e12")
    echo "$level $skew $(calc "(${widths[0]} > ${widths[1]} ? ${widths[0]} : ${widths[1]}) * 1e9") $band $vctrl $(calc "1e-6 / $period")" >> skew.txt
done

# FIGURES
awk '{ if (NR == 1 || ($2 < 0 ? -$2 : $2) > (worst < 0 ? -worst : worst)) worst = $2; if ($3 > pulse) pulse = $3 }
    END { printf "skew_ps = %.1f\nfirst_pulse_ns = %.3f\n", worst, pulse }' skew.txt
awk '{ printf "skew_level%d_ps = %.1f\n", $1, $2 }' skew.txt
