#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init vcobias

# vmid comes from a copy of biasref's divider, as in the drawn block's vco bench.
bias=$root/benches/vco/bias_divider.sp
band=16
step=0.005
lo=$(calc "$vctrl_low - $step / 2")
hi=$(calc "$vctrl_high + $step / 2")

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

# MOSFETS OF VCOBIAS
# mosfets FILE prints 'instance model drain gate source' for every kit MOSFET of vcobias in FILE,
# nets and model in lower case. A subcircuit of the project placed in vcobias is refused, since
# the probes below would not reach its devices.
mosfets() {
    awk '
        NR == FNR { if (tolower($1) == ".subckt") defined[tolower($2)] = 1; next }

        function finish(    fields, field, word, count, i, model) {
            if (pending == "") return
            text = pending
            pending = ""
            sub(/[ \t]\$.*/, "", text)
            gsub(/\{[^}]*\}|'\''[^'\'']*'\''/, "0", text)
            gsub(/[ \t]*=[ \t]*/, "=", text)
            fields = split(text, field, /[ \t]+/)
            for (i = 1; i <= fields; i++)
                if (field[i] != "" && field[i] !~ /=/) word[++count] = field[i]
            if (count < 2 || word[1] !~ /^[Xx]/) return
            model = tolower(word[count])
            if (model in defined) {
                hidden = hidden " " word[1]
                return
            }
            if (model !~ /^sg13_[a-z]+_[np]mos$/) return
            if (count != 6) {
                unread = unread " " word[1]
                return
            }
            print word[1], model, tolower(word[2]), tolower(word[3]), tolower(word[4])
            found++
        }

        /^[ \t]*\+/ { if (pending != "") pending = pending " " substr($0, index($0, "+") + 1); next }
        /^[ \t]*\*/ || NF == 0 { next }
        { finish() }
        tolower($1) == ".subckt" { inside = (tolower($2) == "vcobias"); cells += inside; next }
        tolower($1) == ".ends" { inside = 0; next }
        inside { pending = $0 }

        END {
            finish()
            if (cells != 1) reason = cells " subcircuits named vcobias"
            else if (hidden != "") reason = "vcobias places subcircuits of its own:" hidden
            else if (unread != "") reason = "MOSFETs without four terminals:" unread
            else if (found == 0) reason = "vcobias holds no MOSFET"
            if (reason != "") { print FILENAME ": " reason > "/dev/stderr"; exit 1 }
        }' "$1" "$1"
}
mosfets "$SIGNOFF_NETLIST" > devices.txt || fail "the MOSFETs of vcobias could not be listed"
awk -v cell=vcobias -f "$root/benches/device_names.awk" "$root/circuits/vcobias.sp" "$SIGNOFF_NETLIST" \
    > names.txt || fail "the devices of vcobias could not be named from its schematic"

# schematic_name INSTANCE names a device of the netlist by its schematic device
schematic_name() {
    awk -v wanted="${1,,}" 'tolower($1) == wanted { print $2; found = 1 } END { exit !found }' names.txt
}

# PROBES
# Headroom is |vds| - |vdss| of each MOSFET, read from the PSP instance inside the kit's device
# subcircuit. I0 is the current of the PMOS source on s1, gate vpb.
awk '{ column = "headroom_" tolower($1); gsub(/[^a-z0-9_]/, "_", column); print column, $0 }' devices.txt > columns.txt
awk 'seen[$1]++ { exit 1 }' columns.txt || fail "two MOSFETs of vcobias share a headroom column name"
awk '$3 ~ /pmos$/ && $5 == "vpb" && ($4 == "s1" || $6 == "s1") { print $2 }' columns.txt > i0_devices.txt
[[ -s i0_devices.txt ]] || fail "vcobias has no PMOS with gate vpb on s1"
awk -v saves=saves.inc -v probes=probes.inc '
    function parameter(name) { return "@n.xbias." tolower($2) ".n" $3 "[" name "]" }
    BEGIN { print "save all" > saves }
    NR == FNR { source[$1] = 1; next }
    {
        print "save", parameter("vds"), parameter("vdss"), parameter("ids") > saves
        print "let", $1, "= abs(" parameter("vds") ") - abs(" parameter("vdss") ")" > probes
        if ($2 in source)
            i0 = i0 (i0 == "" ? "" : " + ") "abs(" parameter("ids") ")"
        columns = columns " " $1
    }
    END {
        print "let i0 =", i0 > probes
        print "wrdata headroom.txt vctrl_v" columns > probes
    }' i0_devices.txt columns.txt

# SWEEP
bits=()
for bit in 0 1 2 3 4; do
    bits+=("BAND$bit=$(calc "$(( (band >> bit) & 1 )) * $vdd")")
done
write_deck "$root/benches/vcobias/sweep.sp" sweep.sp "BIAS=$bias" "${bits[@]}" "DIODE_N=$diode_n" \
    "DIODE_P=$diode_p" "FIXED_LEGS=$fixed_legs" "FROM=$vctrl_low" "TO=$vctrl_high" "MID=$vctrl_mid" "STEP=$step" \
    "SAVES=$PWD/saves.inc" "PROBES=$PWD/probes.inc" "WAVE=sweep.txt"
rm -f headroom.txt
run_spice sweep sweep.txt
[[ -s headroom.txt ]] || fail "the sweep wrote no headroom.txt (see $dir/sweep.log)"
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
points=$(awk -v a="$vctrl_low" -v b="$vctrl_high" -v s="$step" 'BEGIN { printf "%d", (b - a) / s + 1.5 }')
(( $(wc -l < table.txt) == points )) || fail "the sweep holds $(wc -l < table.txt) points, not $points"
awk 'BEGIN { print "vctrl branch_n branch_p leg_n leg_p" } { print $1, 1 / $2, 1 / $3, 1 / $4, 1 / $5 }' table.txt > inverse.txt
awk 'BEGIN { print "vctrl_v,branch_n_ua,branch_p_ua,leg_n_ua,leg_p_ua,bias_supply_ua" }
    { printf "%s,%.3f,%.3f,%.3f,%.3f,%.3f\n", $1, $2 * 1e6, $3 * 1e6, $4 * 1e6, $5 * 1e6, $6 * 1e6 }' table.txt > sweep.csv

# LINEARITY
# The same span and measure as period_linearity: distance of 1/I from its least-squares line over
# the central 80% of the control range, in % of the span of 1/I there.
declare -A error
for name in branch_n branch_p leg_n leg_p; do
    error[$name]=$(figure error_pct linearity inverse.txt vctrl "$name" --lo "$lo" --hi "$hi")
done

# The vco bench's seven steps alone miss the peaks between them, so they give a lower figure
# that is printed for comparison with period_linearity.
awk -v steps="${vctrl_steps[*]}" 'BEGIN { count = split(steps, step, " ") }
    NR == 1 { print; next }
    { for (i = 1; i <= count; i++) if (($1 - step[i])^2 < 1e-8) { print; next } }' inverse.txt > steps.txt
(( $(wc -l < steps.txt) == ${#vctrl_steps[@]} + 1 )) || fail "the sweep misses one of the control steps"
steps_n=$(figure error_pct linearity steps.txt vctrl branch_n --lo "$lo" --hi "$hi")
steps_p=$(figure error_pct linearity steps.txt vctrl branch_p --lo "$lo" --hi "$hi")

# HEADROOM AND I0
headroom=$(figure least least headroom.txt vctrl_v --lo "$lo" --hi "$hi")
headroom_column=$(figure column least headroom.txt vctrl_v --lo "$lo" --hi "$hi")
headroom_at=$(figure x least headroom.txt vctrl_v --lo "$lo" --hi "$hi")
headroom_device=$(schematic_name "$(awk -v c="$headroom_column" '$1 == c { print $2 }' columns.txt)") ||
    fail "rtmeas named $headroom_column, which is no MOSFET of vcobias"
droop=$(figure spread_pct spread sweep.txt vctrl_v i0 --lo "$lo" --hi "$hi")
i0_low=$(figure min spread sweep.txt vctrl_v i0 --lo "$lo" --hi "$hi")
i0_high=$(figure max spread sweep.txt vctrl_v i0 --lo "$lo" --hi "$hi")
i0_names=""
while read -r instance; do
    i0_names+="${i0_names:+, }$(schematic_name "$instance")"
done < i0_devices.txt

# point VCTRL COLUMN prints one column of the table at VCTRL
point() {
    awk -v v="$1" -v k="$2" '($1 - v)^2 < 1e-8 { print $k; found = 1 } END { exit !found }' table.txt ||
        fail "the sweep has no point at $1 V"
}

echo "output branches (vbn, vbp) and one stage's fixed legs (n, p, drains at vdd/2), band $band load:"
for v in "${vctrl_steps[@]}"; do
    awk -v v="$v" -v a="$(point "$v" 2)" -v b="$(point "$v" 3)" -v c="$(point "$v" 4)" -v d="$(point "$v" 5)" 'BEGIN {
        printf "  vctrl %s V: branches %.1f and %.1f uA (1/I %.4f and %.4f per mA), legs %.1f and %.1f uA\n",
            v, a * 1e6, b * 1e6, 1e-3 / a, 1e-3 / b, c * 1e6, d * 1e6 }'
done
awk -v h="$headroom" -v x="$headroom_at" -v n="$headroom_device" -v l="$vctrl_low" -v u="$vctrl_high" 'BEGIN {
    printf "least headroom (|vds| - |vdsat|) over vctrl %s to %s V: %.1f mV in %s at vctrl %.3f V\n", l, u, h * 1e3, n, x }'
awk -v a="$i0_low" -v b="$i0_high" -v n="$i0_names" 'BEGIN {
    printf "I0 source on s1, %s: %.2f to %.2f uA\n", n, a * 1e6, b * 1e6 }'

# FIGURES
column=2
for name in branch_n branch_p leg_n leg_p; do
    awk -v n="$name" -v a="$(point "$vctrl_low" $column)" -v b="$(point "$vctrl_high" $column)" \
        'BEGIN { printf "%s_low_ua = %.3f\n%s_high_ua = %.3f\n", n, a * 1e6, n, b * 1e6 }'
    column=$((column + 1))
done
for name in branch_n branch_p leg_n leg_p; do
    echo "${name}_inverse_error_pct = ${error[$name]}"
done
awk -v n="${error[branch_n]}" -v p="${error[branch_p]}" 'BEGIN { printf "inverse_error_pct = %.3f\n", (n > p ? n : p) }'
awk -v n="$steps_n" -v p="$steps_p" 'BEGIN { printf "inverse_error_steps_pct = %.3f\n", (n > p ? n : p) }'
awk -v i="$(point "$vctrl_mid" 6)" -v v="$vdd" 'BEGIN { printf "power_mw = %.3f\n", i * v * 1e3 }'
awk -v h="$headroom" 'BEGIN { printf "headroom_mv = %.1f\n", h * 1e3 }'
awk -v d="$droop" 'BEGIN { printf "i0_droop_pct = %.3f\n", d }'
