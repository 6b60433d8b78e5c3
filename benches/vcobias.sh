#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init vcobias

# vmid comes from a copy of biasref's divider, as in the drawn block's vco bench.
bias=$root/benches/vco/bias_divider.sp
band=16
from=0.36
to=0.84
step=0.005

# OUTPUT DIODES
# diode MODEL NET prints the sizes of the device in vcobias that is a diode on NET. The extracted
# netlist may list its drain after its source.
diode() {
    awk -v model="$1" -v net="$2" '
        tolower($1) == ".subckt" { inside = (tolower($2) == "vcobias") }
        inside && $1 ~ /^[Xx]/ && tolower($6) == model && tolower($3) == net && (tolower($2) == net || tolower($4) == net) {
            $1 = $2 = $3 = $4 = $5 = $6 = ""; print; found++
        }
        END { exit found != 1 }' "$SIGNOFF_NETLIST" | xargs
}
diode_n=$(diode sg13_lv_nmos vbn) || fail "vcobias has no single NMOS diode on vbn"
diode_p=$(diode sg13_lv_pmos vbp) || fail "vcobias has no single PMOS diode on vbp"

# SWEEP
bits=()
for bit in 0 1 2 3 4; do
    bits+=("BAND$bit=$(calc "$(( (band >> bit) & 1 )) * $vdd")")
done
write_deck "$root/benches/vcobias/sweep.sp" sweep.sp "BIAS=$bias" "${bits[@]}" "DIODE_N=$diode_n" \
    "DIODE_P=$diode_p" "FROM=$from" "TO=$to" "STEP=$step" "WAVE=sweep.txt"
run_spice sweep sweep.txt
echo "vcobias: $(cpu_seconds sweep) s of CPU in ngspice" >&2

# 1/I TABLE
# Columns: vctrl, the two branch currents, the two leg currents and vcobias's supply current.
awk 'NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
    {
        printf "%.4f", $column["vctrl_v"]
        for (k = 1; k <= 4; k++) {
            name = (k == 1) ? "branch_n" : (k == 2) ? "branch_p" : (k == 3) ? "leg_n" : "leg_p"
            if ($column[name] <= 0) exit 1
            printf " %.6e", $column[name]
        }
        printf " %.6e\n", $column["supply_bias"]
    }' sweep.txt > table.txt || fail "a copy or leg carries no current (see $dir/sweep.txt)"
(( $(wc -l < table.txt) >= 90 )) || fail "the sweep holds $(wc -l < table.txt) points"
awk 'BEGIN { print "vctrl branch_n branch_p leg_n leg_p" } { print $1, 1 / $2, 1 / $3, 1 / $4, 1 / $5 }' table.txt > inverse.txt
awk 'BEGIN { print "vctrl_v,branch_n_ua,branch_p_ua,leg_n_ua,leg_p_ua,bias_supply_ua" }
    { printf "%s,%.3f,%.3f,%.3f,%.3f,%.3f\n", $1, $2 * 1e6, $3 * 1e6, $4 * 1e6, $5 * 1e6, $6 * 1e6 }' table.txt > sweep.csv

# LINEARITY
# The same span and measure as period_linearity: distance of 1/I from its least-squares line over
# the central 80% of the control range, in % of the span of 1/I there.
declare -A error
for name in branch_n branch_p leg_n leg_p; do
    error[$name]=$(figure error_pct linearity inverse.txt vctrl "$name" --lo 0.355 --hi 0.845)
done

# The vco bench's seven steps alone miss the peaks between them, so they give a lower figure
# that is printed for comparison with period_linearity.
awk 'NR == 1 || $1 ~ /^0\.(36|44|52|60|68|76|84)00$/' inverse.txt > steps.txt
(( $(wc -l < steps.txt) == 8 )) || fail "the sweep misses one of the seven steps"
steps_n=$(figure error_pct linearity steps.txt vctrl branch_n --lo 0.355 --hi 0.845)
steps_p=$(figure error_pct linearity steps.txt vctrl branch_p --lo 0.355 --hi 0.845)

# point VCTRL COLUMN prints one column of the table at VCTRL
point() {
    awk -v v="$1" -v k="$2" '($1 - v)^2 < 1e-8 { print $k; found = 1 } END { exit !found }' table.txt ||
        fail "the sweep has no point at $1 V"
}

echo "output branches (vbn, vbp) and one stage's fixed legs (n, p, drains at vdd/2), band $band load:"
for v in 0.36 0.44 0.52 0.60 0.68 0.76 0.84; do
    awk -v v="$v" -v a="$(point "$v" 2)" -v b="$(point "$v" 3)" -v c="$(point "$v" 4)" -v d="$(point "$v" 5)" 'BEGIN {
        printf "  vctrl %.2f V: branches %.1f and %.1f uA (1/I %.4f and %.4f per mA), legs %.1f and %.1f uA\n",
            v, a * 1e6, b * 1e6, 1e-3 / a, 1e-3 / b, c * 1e6, d * 1e6 }'
done

# FIGURES
column=2
for name in branch_n branch_p leg_n leg_p; do
    awk -v n="$name" -v a="$(point 0.36 $column)" -v b="$(point 0.84 $column)" \
        'BEGIN { printf "%s_low_ua = %.3f\n%s_high_ua = %.3f\n", n, a * 1e6, n, b * 1e6 }'
    column=$((column + 1))
done
for name in branch_n branch_p leg_n leg_p; do
    echo "${name}_inverse_error_pct = ${error[$name]}"
done
awk -v n="${error[branch_n]}" -v p="${error[branch_p]}" 'BEGIN { printf "inverse_error_pct = %.3f\n", (n > p ? n : p) }'
awk -v n="$steps_n" -v p="$steps_p" 'BEGIN { printf "inverse_error_steps_pct = %.3f\n", (n > p ? n : p) }'
awk -v i="$(point 0.60 6)" -v v="$vdd" 'BEGIN { printf "power_mw = %.3f\n", i * v * 1e3 }'
