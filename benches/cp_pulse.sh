#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init cp_pulse

# PULSE PLAN
# Ten closes of the pump, one for each width and polarity of the first pulse, which comes 8 ns
# after cp_en rises as in the loop. A last close settles for 200 ns and then gives the steady
# charge of every width and polarity. Pulses are 100 ns apart, so vctrl and the hold node have
# settled before each pulse and again at the end of its window.
widths="0.3 0.5 1 2 5"
awk -v widths="$widths" 'BEGIN {
    n = split(widths, w, " ")
    t = 20
    for (k = 0; k < 2 * n; k++) {
        printf "en %.3f %.3f\n", t, t + 110
        printf "%s %.3f %s first %.3f\n", (k % 2 ? "dn" : "up"), t + 8, w[int(k / 2) + 1], t
        t += 150
    }
    printf "en %.3f %.3f\n", t, t + 200 + 200 * n + 10
    for (j = 1; j <= n; j++) {
        base = t + 200 + 200 * (j - 1)
        printf "up %.3f %s steady %.3f\n", base, w[j], base - 1
        printf "dn %.3f %s steady %.3f\n", base + 100, w[j], base + 99
    }
    printf "stop %.3f\n", t + 200 + 200 * n + 20
}' > plan.txt

# pwl NAME LOW HIGH gives the source of up, dn or cp_en from the plan, with 50 ps edges for
# the pulses and 100 ps for the enable.
pwl() {
    awk -v name="$1" -v low="$2" -v high="$3" '
        BEGIN { printf "0 %s", low }
        $1 == "en" && name == "en" { edge(0.1, $2, $3) }
        $1 == name && name != "en" { edge(0.05, $2, $2 + $3) }
        function edge(ramp, on, off) {
            printf " %.4fn %s %.4fn %s %.4fn %s %.4fn %s", on - ramp / 2, low, on + ramp / 2, high,
                off - ramp / 2, high, off + ramp / 2, low
        }' plan.txt
}

# FILTER PLATES
# The filter current is the sum of the currents of every cap_cmim plate in lpf.
plates=$(awk 'tolower($1) == ".subckt" { inside = (tolower($2) == "lpf"); next }
    tolower($1) == ".ends" { inside = 0 }
    inside && tolower($4) == "cap_cmim" { printf "@c.xlpf.%s.c1[i] ", tolower($1) }' "$SIGNOFF_NETLIST")
[[ -n $plates ]] || fail "lpf holds no cap_cmim plate in $SIGNOFF_NETLIST"
plate_sum=$(sed 's/ *$//; s/ / + /g' <<< "$plates")

stop=$(awk '$1 == "stop" { print $2 }' plan.txt)
write_deck "$root/benches/cp_pulse/pulse.sp" cp_pulse.sp VDD="$vdd" \
    UP="$(pwl up 0 "$vdd")" UPB="$(pwl up "$vdd" 0)" DN="$(pwl dn 0 "$vdd")" DNB="$(pwl dn "$vdd" 0)" \
    EN="$(pwl en 0 "$vdd")" STOP="${stop}n" TMAX=50p OPTIONS="reltol=1e-5 chgtol=1e-17" \
    PLATES="$plates" PLATE_SUM="$plate_sum"
run_spice cp_pulse pulse.txt
echo "cp_pulse: $(cpu_seconds cp_pulse) s of CPU in ngspice" >&2

# CHARGE OF EACH PULSE
# The filter current is integrated from 1 ns before the pulse to 98 ns after it, so that no
# window holds the next edge. A first window opens at the close itself, so it also holds whatever
# the close injects.
# The rest of the vctrl node (the hold buffer's input pair, switch drains and wire) is not in the
# filter current. Its capacitance is fitted from the idle tails, where the filter current is
# that capacitance times -dv/dt, and its charge over each window is added.
awk 'NR == FNR {
        if ($4 == "first" || $4 == "steady") {
            n++; kind[n] = $1; width[n] = $3; what[n] = $4; pulse[n] = $2 * 1e-9
            from[n] = $5 * 1e-9; to[n] = pulse[n] + 98e-9
        }
        next
    }
    FNR == 1 {
        if ($1 != "time" || $2 != "ifilter" || $3 != "v(vctrl)") {
            print "cp_pulse: unexpected header in pulse.txt" > "/dev/stderr"; exit 1
        }
        next
    }
    {
        if (FNR > 2 && $1 > previous_time) {
            mid = (previous_time + $1) / 2; q = (previous_current + $2) / 2 * ($1 - previous_time)
            slope = ($3 - previous_voltage) / ($1 - previous_time)
            for (i = 1; i <= n; i++) {
                if (mid < from[i] || mid >= to[i]) continue
                charge[i] += q
                if (!(i in v_from)) v_from[i] = previous_voltage
                v_to[i] = $3
                if (mid > pulse[i] + 30e-9) { sum_iv += (previous_current + $2) / 2 * slope; sum_vv += slope * slope }
            }
        }
        previous_time = $1; previous_current = $2; previous_voltage = $3; last = $1
    }
    END {
        if (sum_vv <= 0) { print "cp_pulse: no idle tail to fit the node capacitance" > "/dev/stderr"; exit 1 }
        node_c = -sum_iv / sum_vv
        printf "cp_pulse: %.1f fF on vctrl outside the filter\n", node_c * 1e15 > "/dev/stderr"
        for (i = 1; i <= n; i++) {
            if (to[i] > last || !(i in v_from)) { print "cp_pulse: no samples for pulse " i > "/dev/stderr"; exit 1 }
            printf "%s %s %s %.6e\n", kind[i], width[i], what[i], charge[i] + node_c * (v_to[i] - v_from[i])
        }
    }' plan.txt pulse.txt > charges.txt

# STEADY FIT AND FIRST PULSES
# The steady charges are fitted to q = I (w + offset). Each first pulse is compared with the
# steady charge of its own width and polarity, and the ratio furthest from 100% is printed.
awk '{
        sign = ($1 == "up") ? 1 : -1
        if ($3 == "steady") { steady[$1, $2] = sign * $4; widths[$2] = 1 }
        if ($3 == "first") { first[$1, $2] = sign * $4 }
    }
    END {
        split("up dn", kinds, " ")
        for (k = 1; k <= 2; k++) {
            x = kinds[k]; m = 0; sx = sy = sxx = sxy = 0
            for (w in widths) {
                if (!((x, w) in steady)) { print "cp_pulse: no steady " x " pulse of " w " ns" > "/dev/stderr"; exit 1 }
                q = steady[x, w]
                m++; sx += w * 1e-9; sy += q; sxx += (w * 1e-9) ^ 2; sxy += w * 1e-9 * q
            }
            slope = (m * sxy - sx * sy) / (m * sxx - sx * sx); intercept = (sy - slope * sx) / m
            current[x] = slope; offset[x] = intercept / slope
            for (w in widths) {
                if (!((x, w) in first)) { print "cp_pulse: no first " x " pulse of " w " ns" > "/dev/stderr"; exit 1 }
                ratio = 100 * first[x, w] / steady[x, w]
                printf "%s first %s ns: %.1f fC against %.1f fC, %.2f%%\n", x, w, first[x, w] * 1e15, steady[x, w] * 1e15, ratio > "/dev/stderr"
                if (worst == "" || (ratio - 100) ^ 2 > (worst - 100) ^ 2) worst = ratio
            }
        }
        printf "up_ua = %.4g\n", current["up"] * 1e6
        printf "dn_ua = %.4g\n", current["dn"] * 1e6
        printf "up_width_offset_ps = %.4g\n", offset["up"] * 1e12
        printf "dn_width_offset_ps = %.4g\n", offset["dn"] * 1e12
        printf "first_ratio_pct = %.4g\n", worst
    }' charges.txt
