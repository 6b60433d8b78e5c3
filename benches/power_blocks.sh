#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"

# LOOP RUN
# The first argument is the folder of a loop bench run at one corner (signoff sim ... loop), whose
# presets, netlists and phase-step run (started in lock) this bench repeats up to its window before the step. The second is the folder to work in.
loop_run=$(cd "${1:?the folder of a loop bench run at one corner}" && pwd)
corner=$(basename "$loop_run")
SIGNOFF_DIR=${2:-$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)/build/power_blocks/$corner}
mkdir -p "$SIGNOFF_DIR"
SIGNOFF_DIR=$(cd "$SIGNOFF_DIR" && pwd)
export SIGNOFF_DIR
export SIGNOFF_HEADER=$loop_run/header.spice
export SIGNOFF_NETLIST=$loop_run/cells.spice
[[ -r $SIGNOFF_HEADER ]] || { echo "power_blocks: $SIGNOFF_HEADER is missing" >&2; exit 1; }
SIGNOFF_VDD=$(awk -F= '/^\.param vdd=/ { print $2 }' "$SIGNOFF_HEADER")
export SIGNOFF_VDD
bench_init power_blocks

[[ -r $loop_run/loop_phase.sp && -r $loop_run/loop_phase.log ]] || fail "$loop_run holds no phase-step run of the loop bench"
preset_band=$(measured preset_band "$loop_run/command.log")
preset_vctrl=$(measured preset_vctrl_v "$loop_run/command.log")
loop_current=$(measured supply_current "$loop_run/loop_phase.log")
blocks=(refbuf biasref pfd cp lpf vcobias ring vmon divider outbuf)

# joined FILE prints a netlist with its continuation lines joined.
joined() {
    awk '/^\+/ { line = line " " substr($0, 2); next } { if (NR > 1) print line; line = $0 } END { print line }' "$1"
}

# METERED TOP
# A copy of the analog top in which every block's vdd pin runs through its own zero-volt source.
# Any other element left on vdd would escape the meters, so it fails the bench.
joined "$root/circuits/rintile_analog.sp" | awk '
    /^\.subckt rintile_analog / { inside = 1; print; next }
    /^\.ends/ { inside = 0 }
    inside && /^[xX]/ {
        metered = 0
        for (i = 2; i < NF; i++) if ($i == "vdd") { $i = "vdd_" $NF; metered = 1 }
        print
        if (metered) print "vmeter_" $NF " vdd vdd_" $NF " 0"
        next
    }
    inside && /^[a-zA-Z]/ { for (i = 2; i <= NF; i++) if ($i == "vdd") { print "unmetered: " $1 > "/dev/stderr"; exit 1 } }
    { print }' > rintile_metered.sp || fail "an element of the analog top sits on vdd without a meter"

metered=()
unsupplied=()
for block in "${blocks[@]}"; do
    if grep -q "^vmeter_$block " rintile_metered.sp; then
        metered+=("$block")
    elif grep -qE "^x$block .* $block\$" rintile_metered.sp; then
        unsupplied+=("$block")
    else
        fail "the analog top holds no $block"
    fi
done
unlisted=$(awk -v listed=" ${blocks[*]} " '/^vmeter_/ { b = substr($1, 8); if (index(listed, " " b " ") == 0) print b }' rintile_metered.sp)
[[ -z $unlisted ]] || fail "the analog top has blocks this bench does not list: $unlisted"

# LOCK RUN
# The deck is the loop run's own, so the presets, reference edges, time step and window are the
# same; only the top and the saved currents change.
top_lines=$(grep -c '^\.include .*/circuits/rintile_analog\.sp$' "$loop_run/loop_phase.sp" || true)
[[ $top_lines -eq 1 ]] || fail "the loop run's deck does not include the analog top once"
instance=$(joined "$loop_run/loop_phase.sp" | awk '/^x/ && $NF == "rintile_analog" { print $1 }')
[[ $instance =~ ^x[a-z0-9_]+$ ]] || fail "the loop run's deck holds no single instance of the analog top"
awk -v top="$dir/rintile_metered.sp" -v list="${metered[*]}" -v prefix="v.$instance.vmeter_" '
    BEGIN { n = split(list, block, " ") }
    /^\.include .*\/circuits\/rintile_analog\.sp$/ { print ".include " top; next }
    /^\.save / { for (k = 1; k <= n; k++) $0 = $0 " i(" prefix block[k] ")" }
    { print }
    /^meas tran supply_current avg i\(vvdd\) / {
        for (k = 1; k <= n; k++) print "meas tran current_" block[k] " avg i(" prefix block[k] ") " $6 " " $7
    }' "$loop_run/loop_phase.sp" > loop_phase.sp
window=$(awk '/^meas tran supply_current / { sub("from=", "", $6); sub("to=", "", $7); print $6, $7 }' loop_phase.sp)
read -r window_from window_to <<< "$window"
[[ -n $window_to ]] || fail "the loop run's deck has no supply measure"
run_spice loop_phase loop_phase.txt

# LOCK CHECK
stop=$(awk 'END { print $1 }' loop_phase.txt)
awk -v t="$stop" -v s="$window_to" 'BEGIN { exit !(t >= 0.999 * s) }' || fail "the lock run stopped at $stop s"
hz=$(figure frequency_hz freq loop_phase.txt "v(clk_out)" --from "$window_from" --to "$window_to" --level "$(calc "$vdd / 2")")
freq_error=$(awk -v f="$hz" 'BEGIN { e = 100 * (f / 600e6 - 1); printf "%.4f", (e < 0 ? -e : e) }')
awk -v e="$freq_error" 'BEGIN { exit !(e <= 0.1) }' || fail "clk_out runs $freq_error% off 600 MHz in the window"

# POWER BY BLOCK
# A block's power is vdd times the mean current through its meter. The sum must equal this run's
# supply by KCL, and the loop run's figure within 3%.
: > blocks.txt
for block in "${blocks[@]}"; do
    if [[ " ${unsupplied[*]} " == *" $block "* ]]; then
        echo "$block none" >> blocks.txt
    else
        current=$(measured "current_$block" loop_phase.log)
        echo "$block $current" >> blocks.txt
    fi
done
total_current=$(measured supply_current loop_phase.log)

# The controller is not in the deck: the loop run drives its outputs from sources.

echo "corner $corner, preset band $preset_band at vctrl $preset_vctrl V, N = 12, 600 MHz"
echo "window: $(calc "$window_from * 1e6") to $(calc "$window_to * 1e6") us of the run started in lock, 20 reference cycles"
echo "view: $(awk '/^\* [a-z_0-9]+, extracted/ { sub(",", "", $2); e = e (e ? " and " : "") $2 }
    END { print (e ? e " extracted" : "every block schematic") (e ? ", other blocks schematic" : "") }' "$SIGNOFF_NETLIST")"
echo "freq_error_pct = $freq_error"
awk -v v="$vdd" -v total="$total_current" -v loop="$loop_current" '
    { name[NR] = $1; none[NR] = ($2 == "none"); power[NR] = none[NR] ? 0 : $2 * v * 1e6; sum += power[NR] }
    END {
        for (k = 1; k <= NR; k++) if (!none[k]) printf "power_%s_uw = %.1f\n", name[k], power[k]
        printf "%-8s %10s %7s\n", "block", "uW", "share"
        for (k = 1; k <= NR; k++) {
            if (none[k]) printf "%-8s %10s %7s\n", name[k], "none", "-"
            else printf "%-8s %10.1f %6.1f%%\n", name[k], power[k], 100 * power[k] / sum
        }
        printf "%-8s %10s %7s\n", "ctrl", "not in run", "-"
        own = -total * v * 1e6; reference = -loop * v * 1e6
        printf "power_sum_mw = %.3f\n", sum / 1e3
        printf "power_supply_mw = %.3f\n", own / 1e3
        printf "power_loop_mw = %.3f\n", reference / 1e3
        kcl = 100 * (sum / own - 1); offset = 100 * (sum / reference - 1)
        if (offset > -0.005 && offset < 0.005) offset = 0
        printf "sum_to_loop_pct = %.2f\n", offset
        if (kcl < -0.1 || kcl > 0.1) { printf "the meters carry %.2f%% off the supply\n", kcl > "/dev/stderr"; exit 1 }
        if (offset < -3 || offset > 3) { printf "the sum is %.2f%% off the loop run\n", offset > "/dev/stderr"; exit 1 }
    }' blocks.txt || fail "the block powers do not add up"
echo "lock run: $(cpu_seconds loop_phase) s of CPU"
