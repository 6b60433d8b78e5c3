#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"

mode=${1:?model or loop}
[[ $mode == model || $mode == loop ]] || { echo "model.sh: model or loop, not $mode" >&2; exit 2; }
bench_init "$mode"
rtmodel=${RTMODEL:-$root/build/bin/rtmodel}
[[ -x $rtmodel ]] || fail "$rtmodel is missing (make model)"
temp=${SIGNOFF_TEMP:?}
jobs=${BENCH_JOBS:-2}
reference_hz=50e6
level=$(calc "$vdd / 2")

# TASKS SIDE BY SIDE
# task NAME COMMAND... runs in the background, at most $jobs at once; tasks_wait fails if any failed.
task_names=()
task() {
    local name=$1
    shift
    while (( $(jobs -rp | wc -l) >= jobs )); do
        wait -n || true
    done
    rm -f "$name.status"
    ( set +e; "$@" > "$name.out" 2> "$name.err"; echo $? > "$name.status" ) &
    task_names+=("$name")
}
tasks_wait() {
    local name failed=()
    wait
    for name in "${task_names[@]}"; do
        [[ $(cat "$name.status" 2>/dev/null) == 0 ]] || failed+=("$name")
    done
    task_names=()
    (( ${#failed[@]} == 0 )) || fail "failed: ${failed[*]} (see $dir/NAME.err)"
}

# sub_bench NAME SCRIPT ARGS... runs another bench script at this corner in a folder of its own.
sub_bench() {
    local name=$1 script=$2
    shift 2
    mkdir -p "$dir/$name"
    SIGNOFF_DIR=$dir/$name bash "$root/benches/$script" "$@"
}

# value NAME FILE prints a 'NAME = VALUE' figure of a task's output.
value() {
    local found
    found=$(awk -v n="$1" '$1 == n && $2 == "=" { v = $3 } END { print v }' "$2")
    [[ $found =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "$2 has no figure $1"
    echo "$found"
}

# OSCILLATOR RUNS
# Periods are estimated from the band law, scaled for the corner, only to size the holds and the
# time step. A measured hold with fewer than three cycles fails. The estimate's period falls by
# about half across the whole control range, of which lib.sh's span is the central 80%.
range_low=$(calc "$vctrl_mid - 0.625 * ($vctrl_high - $vctrl_low)")
range_high=$(calc "$vctrl_mid + 0.625 * ($vctrl_high - $vctrl_low)")
speed=$(awk -v p="${SIGNOFF_PROCESS:-tt}" -v t="$temp" -v v="$vdd" 'BEGIN {
    s = (p == "ss") ? 0.8 : (p == "ff") ? 1.2 : 1
    printf "%.4f", s * (1 - 0.0025 * (t - 27)) * (1 + 1.2 * (v - 1.2)) }')
period_ns() {
    awk -v b="$1" -v v="$2" -v f="$speed" -v low="$range_low" -v high="$range_high" -v n="$fixed_legs" 'BEGIN {
        s = 1.15 - (v - low) / (high - low) * 0.55
        printf "%.4f", s / f * (0.12 + 40.25 / (n + b)) }'
}

# band_fields CODE SUPPLY prints the five band-bit fields of a deck held at one code.
band_fields() {
    local bit
    for bit in 0 1 2 3 4; do
        echo "BAND$bit=$(( ($1 >> bit) & 1 ? 1 : 0 ))"
    done | sed "s/=1\$/=$2/"
}

# bands_deck NAME VCTRL CODE... writes one run that holds each code in turn, and its plan.
# Every code is held for a settling time and about five periods. vbp and vbn recover from a code
# change with a time constant of about 5 ns, from an upset that grows with the leg group switched,
# so the settling time grows with the highest bit that changes.
bands_deck() {
    local name=$1 vctrl=$2 code previous=-1 changed bit t=2 hold settle fastest=0 fields=()
    shift 2
    : > "$name.plan"
    for code in "$@"; do
        settle=25
        if (( previous >= 0 )); then
            changed=$(( code ^ previous ))
            for ((bit = 4; bit > 0 && !((changed >> bit) & 1); bit--)); do :; done
            settle=$(( 5 + 4 * bit ))
        fi
        hold=$(awk -v s="$settle" -v p="$(period_ns "$code" "$vctrl")" 'BEGIN { h = 5 * p; if (h < 5) h = 5; printf "%.3f", s + h }')
        echo "$code $t $hold $settle" >> "$name.plan"
        t=$(calc "$t + $hold")
        (( code > fastest )) && fastest=$code
        previous=$code
    done
    for bit in 0 1 2 3 4; do
        fields+=("BAND$bit=$(awk -v bit=$bit -v v="$vdd" '
            { level = (int($1 / 2^bit) % 2) ? v : 0 }
            NR == 1 { printf "pwl(0 %.4g", level }
            NR > 1 { printf " %.4fn %.4g %.4fn %.4g", $2, previous, $2 + 0.1, level }
            { previous = level }
            END { printf ")" }' "$name.plan")")
    done
    write_deck "$root/benches/model/bands.sp" "$name.sp" "${fields[@]}" "VCTRL=$vctrl" "VDD=$vdd" "TEMP=" \
        "STEP=$(awk -v p="$(period_ns "$fastest" "$vctrl")" 'BEGIN { printf "%.4fn", p / 50 }')" \
        "STOP=${t}n" "WAVE=$name.txt"
}

# bands_points NAME VCTRL appends 'code vctrl period' for every hold of a run to band_points.txt.
bands_points() {
    local name=$1 vctrl=$2 code start hold settle out
    while read -r code start hold settle; do
        out=$("$rtmeas" freq "$name.txt" "v(clk_out)" --from "$(calc "($start + $settle) * 1e-9")" \
            --to "$(calc "($start + $hold) * 1e-9")" --level "$level") || fail "band $code at $vctrl V: no frequency"
        awk -v c="$code" -v v="$vctrl" '$1 == "period_s" { p = $2 } $1 == "cycles" { n = $2 }
            END { if (n < 3) exit 1; printf "%d %s %.6e\n", c, v, p }' <<< "$out" >> band_points.txt ||
            fail "band $code at $vctrl V: fewer than 3 cycles"
    done < "$name.plan"
}

# fixed_deck NAME CODE VCTRL SUPPLY TEMPERATURE writes a short run at one code.
fixed_deck() {
    local name=$1 code=$2 vctrl=$3 supply=$4 temperature=$5
    write_deck "$root/benches/model/bands.sp" "$name.sp" $(band_fields "$code" "$supply") "VCTRL=$vctrl" \
        "VDD=$supply" "TEMP=.temp $temperature" \
        "STEP=$(awk -v p="$(period_ns "$code" "$range_high")" 'BEGIN { printf "%.4fn", p / 50 }')" \
        "STOP=$(awk -v p="$(period_ns "$code" "$vctrl")" 'BEGIN { printf "%.3fn", 30 + 10 * p }')" "WAVE=$name.txt"
}

# fixed_hz NAME SUPPLY prints the frequency of a fixed run after its first 30 ns. A ring started
# from rest runs up to 3% fast for about 20 ns while vbp and vbn take up its current.
fixed_hz() {
    local stop
    stop=$(awk 'END { print $1 }' "$1.txt")
    figure frequency_hz freq "$1.txt" "v(clk_out)" --from 30e-9 --to "$stop" --level "$(calc "$2 / 2")"
}

# CONTROL NODE
node_deck() {
    write_deck "$root/benches/model/node.sp" "$1.sp" "VDD=$vdd" "TEMP=" "CP_EN=$2" "PRESET=$3" "VCTRL=$4"
}

# FIRST ROUND
# Nine codes at 20 mV inside each end of the control range fit the band law
# period = a/(n + b) + c at each voltage, n the fixed legs. Slow and fast codes run apart, each
# at its own time step.
law_low=$vctrl_inner_low
law_high=$vctrl_inner_high
: > band_points.txt
bands_runs=()
for vctrl in "$law_low" "$law_high"; do
    bands_deck "bands_${vctrl}_slow" "$vctrl" 0 4 12 8
    bands_deck "bands_${vctrl}_fast" "$vctrl" 16 20 28 24 31
    bands_runs+=("bands_${vctrl}_slow" "bands_${vctrl}_fast")
done
# The model restarts at every level. The loop's runs restart at level 6 alone, N = 12.
restart_levels=(0 1 2 3 4 5 6)
[[ $mode == model ]] || restart_levels=(6)
node_deck node_ac "$vdd" 0 "$vctrl_mid"
node_deck node_preset 0 "$vdd" "$(calc "$vdd / 2 + 0.05")"

# The restart runs, the longest task, start first.
task restart sub_bench restart restart.sh "${restart_levels[@]}"
for run in "${bands_runs[@]}"; do
    task "$run" run_spice "$run" "$run.txt"
done
task node_ac run_spice node_ac
task node_preset run_spice node_preset
task cp_current sub_bench cp_current cp_current.sh
task cp_pulse sub_bench cp_pulse cp_pulse.sh
task pfd_late sub_bench pfd_late pfd_late.sh coarse
task vmon sub_bench vmon vmon.sh
tasks_wait

for run in "${bands_runs[@]}"; do
    vctrl=${run#bands_}
    bands_points "$run" "${vctrl%%_*}"
done

# BAND LAW
# band_law VCTRL prints a and c of the law fitted to the points at VCTRL.
band_law() {
    awk -v v="$1" -v legs="$fixed_legs" '$2 == v { n++; x = 1 / (legs + $1); sx += x; sy += $3; sxx += x * x; sxy += x * $3 }
        END {
            if (n < 3) exit 1
            a = (n * sxy - sx * sy) / (n * sxx - sx * sx)
            printf "%.6e %.6e\n", a, (sy - a * sx) / n
        }' band_points.txt
}
read -r law_a_low law_c_low < <(band_law "$law_low") || fail "too few band points at $law_low V"
read -r law_a_high law_c_high < <(band_law "$law_high") || fail "too few band points at $law_high V"

# The band whose period at vctrl_mid, halfway along its line, is nearest 1/600 MHz.
band_600=$(awk -v a1="$law_a_low" -v c1="$law_c_low" -v a2="$law_a_high" -v c2="$law_c_high" -v n="$fixed_legs" 'BEGIN {
    a = (a1 + a2) / 2; c = (c1 + c2) / 2; b = int(a / (1 / 600e6 - c) - n + 0.5)
    print (b < 0 ? 0 : b > 31 ? 31 : b) }')

# CONTROL NODE FIGURES
# Admittance at 10 Hz gives C1 + C2. At 10 MHz the branch R + 1/(s C1) is taken out of the
# admittance by a few fixed-point steps, which give R and C2 (the capacitance of every block on
# vctrl counts with C2). Higher up, the vcobias follower's input adds a negative conductance that
# reads R 9% high at 100 MHz. The preset switch is taken from a 50 mV offset from vmid.
vmid=$(measured "v(vmid)" node_ac.log)
read -r r_filter c2_filter c1_filter < <(awk '
    $1 == "real(y_low)" { gl = $3 } $1 == "imag(y_low)" { bl = $3 }
    $1 == "real(y_high)" { gh = $3 } $1 == "imag(y_high)" { bh = $3 }
    END {
        pi = 3.14159265358979; w = 2 * pi * 1e7
        total = bl / (2 * pi * 10); c2 = bh / w
        for (k = 0; k < 20; k++) {
            c1 = total - c2
            zr = gh / (gh * gh + (bh - w * c2)^2); r = zr
            x = -1 / (w * c1); yb = -x / (r * r + x * x)
            c2 = (bh - yb) / w
        }
        if (gh <= 0 || bh <= 0 || bl <= 0 || r <= 0 || c1 <= 0 || c2 <= 0) exit 1
        printf "%.6e %.6e %.6e\n", r, c2, total - c2 }' node_ac.log) ||
    fail "the control node's admittance was not measured"
preset_vmid=$(measured "v(vmid)" node_preset.log)
preset_current=$(measured "i(vprobe)" node_preset.log)
r_preset=$(awk -v a="$(calc "$vdd / 2 + 0.05")" -v m="$preset_vmid" -v i="$preset_current" \
    'BEGIN { printf "%.4g", (a - m) / (i < 0 ? -i : i) }')

# SECOND ROUND
# Runs at the 600 MHz code: its line at 50 mV either side of vctrl_mid, which sets the preset
# vctrl, and then for the model, side by side, the noise sources at that point, drift over
# temperature at vctrl_mid and pushing at +-30 mV of supply.
line_low=$(calc "$vctrl_mid - 0.05")
line_high=$(calc "$vctrl_mid + 0.05")
fixed_deck fixed_line_low "$band_600" "$line_low" "$vdd" "$temp"
fixed_deck fixed_line_high "$band_600" "$line_high" "$vdd" "$temp"
task fixed_line_low run_spice fixed_line_low fixed_line_low.txt
task fixed_line_high run_spice fixed_line_high fixed_line_high.txt
tasks_wait

read -r p0_600 p1_600 vctrl_600 < <(awk -v a="$(fixed_hz fixed_line_low "$vdd")" -v b="$(fixed_hz fixed_line_high "$vdd")" \
    -v va="$line_low" -v vb="$line_high" 'BEGIN {
    p1 = (1 / b - 1 / a) / (vb - va); p0 = 1 / a - va * p1
    printf "%.6e %.6e %.4f\n", p0, p1, (1 / 600e6 - p0) / p1 }')
awk -v v="$vctrl_600" -v low="$vctrl_low" -v high="$vctrl_high" 'BEGIN { exit !(v >= low && v <= high) }' ||
    fail "band $band_600 needs vctrl = $vctrl_600 V for 600 MHz, outside $vctrl_low to $vctrl_high V"

if [[ $mode == model ]]; then
    task noise sub_bench noise noise.sh "$band_600" "$vctrl_600"
    fixed_deck fixed_cold "$band_600" "$vctrl_mid" "$vdd" -40
    fixed_deck fixed_hot "$band_600" "$vctrl_mid" "$vdd" 125
    fixed_deck fixed_low "$band_600" "$vctrl_mid" "$(calc "$vdd - 0.03")" "$temp"
    fixed_deck fixed_high "$band_600" "$vctrl_mid" "$(calc "$vdd + 0.03")" "$temp"
    for run in fixed_cold fixed_hot fixed_low fixed_high; do
        task "$run" run_spice "$run" "$run.txt"
    done
    tasks_wait
    drift=$(awk -v c="$(fixed_hz fixed_cold "$vdd")" -v h="$(fixed_hz fixed_hot "$vdd")" \
        'BEGIN { printf "%.4e", (h - c) / (0.5 * (h + c)) / 165 }')
    push=$(awk -v l="$(fixed_hz fixed_low "$(calc "$vdd - 0.03")")" -v h="$(fixed_hz fixed_high "$(calc "$vdd + 0.03")")" \
        'BEGIN { printf "%.4e", (h - l) / (0.5 * (h + l)) / 0.06 }')
fi

# PLANT
# pump_line up|dn: the pump current in pulses at 0.60 V, the model's reference point, with the
# slope of its DC values 20 mV inside the ends of the control range, scaled by pulses over DC at
# vctrl_mid. Pulses deliver 3 to 4% less than DC, because part of the current follows vctrl's ramp
# into the pump's own nodes.
pump_line() {
    awk -v a="$(value "icp_${1}_$(vctrl_tag "$law_low")_ua" cp_current.out)" \
        -v b="$(value "icp_${1}_$(vctrl_tag "$law_high")_ua" cp_current.out)" \
        -v m="$(value "icp_${1}_$(vctrl_tag "$vctrl_mid")_ua" cp_current.out)" -v p="$(value "${1}_ua" cp_pulse.out)" \
        -v span="$(calc "$law_high - $law_low")" -v k="$1" \
        'BEGIN { printf "icp_%s.a %.6e\nicp_%s.b %.6e\n", k, p * 1e-6, k, (b - a) / span * p / m * 1e-6 }'
}
{
    echo "# generated by benches/model.sh from ngspice runs of the blocks at this corner, schematic"
    echo "corner ${SIGNOFF_CORNER:-unknown}"
    echo "vdd $vdd"
    echo "temp $temp"
    echo "reference_hz $reference_hz"
    # Every band follows the law's line between its two voltages, except the preset band, whose
    # line comes from its own runs either side of vctrl_mid.
    echo "# bands other than $band_600 follow the band law fitted at $law_low and $law_high V"
    awk -v k="$band_600" -v p0="$p0_600" -v p1="$p1_600" -v a1="$law_a_low" -v c1="$law_c_low" \
        -v a2="$law_a_high" -v c2="$law_c_high" -v v1="$law_low" -v v2="$law_high" -v n="$fixed_legs" 'BEGIN {
        for (b = 0; b < 32; b++) {
            if (b == k) { printf "band.%d.p0 %.6e\nband.%d.p1 %.6e\n", b, p0, b, p1; continue }
            low = a1 / (n + b) + c1; high = a2 / (n + b) + c2; slope = (high - low) / (v2 - v1)
            printf "band.%d.p0 %.6e\nband.%d.p1 %.6e\n", b, low - v1 * slope, b, slope
        }
    }'
    [[ $mode == loop ]] || echo "drift_per_k $drift"
    [[ $mode == loop ]] || echo "push_per_v $push"
    [[ $mode == model ]] || echo "# drift and pushing are not measured for the loop runs, which hold temperature and supply"
    [[ $mode == model ]] || echo "drift_per_k 0"
    [[ $mode == model ]] || echo "push_per_v 0"
    pump_line up
    pump_line dn
    echo "pump.width_offset_s $(calc "0.5 * ($(value up_width_offset_ps cp_pulse.out) + $(value dn_width_offset_ps cp_pulse.out)) * 1e-12")"
    echo "pump.first_ratio $(calc "$(value first_ratio_pct cp_pulse.out) / 100")"
    echo "leak_a $(calc "$(value leak_na cp_current.out) * 1e-9")"
    echo "filter.r_ohm $r_filter"
    echo "filter.c1_f $c1_filter"
    echo "filter.c2_f $c2_filter"
    echo "pfd.reset_s $(calc "$(value reset_pulse_ns pfd_late.out) * 1e-9")"
    echo "pfd.late_lead_s $(calc "$(value late_threshold_lead_ns pfd_late.out) * 1e-9")"
    echo "pfd.late_lag_s $(calc "$(value late_threshold_lag_ns pfd_late.out) * 1e-9")"
    echo "retime.clk_to_q_s $(calc "$(value retime_ckq_ns pfd_late.out) * 1e-9")"
    [[ $mode == model ]] || echo "# the loop runs restart at level 6 alone, so the other levels are not measured"
    for index in "${restart_levels[@]}"; do
        echo "restart.$index.skew_s $(calc "$(value "skew_level${index}_ps" restart.out) * 1e-12")"
    done
    echo "preset.r_ohm $r_preset"
    echo "vmid_v $vmid"
    echo "vmon.high_v $(value high_rise_v vmon.out)"
    echo "vmon.low_v $(value low_fall_v vmon.out)"
    echo "vmon.hysteresis_v $(calc "$(value hysteresis_mv vmon.out) * 1e-3")"
    if [[ $mode == model ]]; then
        [[ -s noise/plant_noise.txt ]] || fail "the noise run wrote no plant_noise.txt"
        cat noise/plant_noise.txt
    fi
} > plant.txt

echo "preset_band = $band_600"
echo "preset_vctrl_v = $vctrl_600"

# LOOP MODEL
if [[ $mode == model ]]; then
    "$rtmodel" summary plant.txt --csv phase_noise.csv > summary.out || fail "rtmodel summary failed"
    "$rtmodel" relock plant.txt > relock.out || fail "rtmodel relock failed"
    "$rtmodel" level plant.txt > level.out || fail "rtmodel level failed"
    cat summary.out relock.out level.out
    exit 0
fi

# TRANSISTOR LOOP
# Three runs side by side from the same presets. The step runs apply a 2.5 ns phase step or a 0.5%
# reference frequency step once the loop has settled, and hold 0.5 us of the response, where the
# model's distance from the transistors peaks. A loop that ran on to its lock window after the
# frequency step took over 30 minutes a corner on a machine 1.5 times slower, so the lock rows take
# the specification's two-run form: the model's step runs settle the loop, and a third transistor
# run, started in lock from the same presets, holds 20 reference cycles that give the lock figures
# and the power at 600 MHz.
top=$root/circuits/rintile_analog.sp
ref_node=xtop.xpfd.ck_ref
fb_node=xtop.xpfd.ck_fb
max_step=33p
settle_s=0.2e-6
after_s=0.5e-6
step_stop_s=$(calc "$settle_s + $after_s")
lock_stop_s=0.5e-6
window_s=$(calc "$lock_stop_s - 20 * 20e-9")
phase_step_s=2.5e-9
freq_step=0.005

# reference_pwl phase|frequency|lock STOP: rising edges at 10 ns and every 20 ns, with the step
# after settle_s.
reference_pwl() {
    awk -v kind="$1" -v v="$vdd" -v settle="$settle_s" -v stop="$2" -v shift="$phase_step_s" -v step="$freq_step" 'BEGIN {
        t = 10e-9; period = 20e-9; printf "pwl(0 0"
        while (t < stop) {
            printf " %.6g 0 %.6g %s %.6g %s %.6g 0", t, t + 0.5e-9, v, t + period / 2, v, t + period / 2 + 0.5e-9
            next_t = t + period
            if (t < settle && next_t >= settle) {
                if (kind == "phase") next_t += shift
                if (kind == "frequency") { period = 20e-9 / (1 + step); next_t = t + period }
            }
            t = next_t
        }
        printf ")" }'
}

for kind in phase frequency lock; do
    stop=$step_stop_s
    [[ $kind != lock ]] || stop=$lock_stop_s
    write_deck "$root/benches/loop/lock.sp" "loop_$kind.sp" $(band_fields "$band_600" "$vdd") "TOP=$top" \
        "REFERENCE=$(reference_pwl "$kind" "$stop")" "VCTRL=$vctrl_600" "STOP=$stop" "MAXSTEP=$max_step" \
        "WINDOW=$(calc "$stop - 20 * 20e-9")" "REF=$ref_node" "FB=$fb_node" "WAVE=loop_$kind.txt"
done
jobs=3
for kind in phase frequency lock; do
    task "loop_$kind" run_spice "loop_$kind" "loop_$kind.txt"
done
step_args=(--band "$band_600" --vctrl "$vctrl_600" --ndiv 12 --stop "$step_stop_s")
"$rtmodel" step plant.txt "${step_args[@]}" --phase-step "$phase_step_s" --at "$settle_s" --csv model_phase.csv \
    > model_phase.out || fail "rtmodel step with the phase step failed"
"$rtmodel" step plant.txt "${step_args[@]}" --freq-step "$freq_step" --at "$settle_s" --csv model_frequency.csv \
    > model_frequency.out || fail "rtmodel step with the frequency step failed"
tasks_wait

# RESPONSES
# One row for every reference edge after the pump closes: time, phase error at the detector,
# vctrl, and the output frequency over the feedback cycle that ends nearest that edge.
response() {
    local run=$1 stop=$2 last
    last=$(awk 'END { print $1 }' "$run.txt")
    awk -v t="$last" -v s="$stop" 'BEGIN { exit !(t >= 0.999 * s) }' || fail "$run stopped at $last s"
    "$rtmeas" edges "$run.txt" "v($ref_node)" --from 24e-9 --to "$stop" --level "$level" > "$run.ref_edges" ||
        fail "rtmeas edges failed on the reference of $run"
    "$rtmeas" edges "$run.txt" "v($fb_node)" --level "$level" > "$run.fb_edges" ||
        fail "rtmeas edges failed on the feedback of $run"
    awk -v n=12 '
        FNR == 1 { file++ }
        file == 1 { ref[++nr] = $2 }
        file == 2 { fb[++nf] = $2 }
        file == 3 && FNR > 1 { tv[++nv] = $1; vv[nv] = $5 }
        END {
            print "time_s,phase_error_ps,vctrl_v,frequency_hz"
            j = 1; k = 1
            for (i = 1; i <= nr; i++) {
                while (j < nf && (fb[j + 1] - ref[i])^2 < (fb[j] - ref[i])^2) j++
                if (j < 2) continue
                while (k < nv && tv[k + 1] <= ref[i]) k++
                printf "%.6e,%.2f,%.5f,%.6e\n", ref[i], (fb[j] - ref[i]) * 1e12, vv[k], n / (fb[j] - fb[j - 1])
            }
        }' "$run.ref_edges" "$run.fb_edges" "$run.txt" > "$run.csv"
    (( $(wc -l < "$run.csv") > 20 )) || fail "$run has too few compared edges"
}
response loop_phase "$step_stop_s"
response loop_frequency "$step_stop_s"
response loop_lock "$lock_stop_s"

# LOCK FIGURES
# From the run started in lock: the largest phase error over its last 20 reference cycles, the
# output frequency over them against 600 MHz, and the supply power.
phase=$("$rtmeas" phase loop_lock.txt "v($ref_node)" "v($fb_node)" --from "$window_s" --to "$lock_stop_s" --level "$level") ||
    fail "rtmeas phase failed on the lock window"
worst=$(awk '$1 == "worst_ps" { print $2 }' <<< "$phase")
edges=$(awk '$1 == "edges" { print $2 }' <<< "$phase")
[[ -n $worst && $edges -eq 20 ]] || fail "the lock window holds $edges reference edges, not 20"
hz=$(figure frequency_hz freq loop_lock.txt "v(clk_out)" --from "$window_s" --to "$lock_stop_s" --level "$level")
current=$(measured supply_current loop_lock.log)

# COMPARISON
phase_error=$("$rtmodel" compare model_phase.csv loop_phase.csv --column phase --from "$settle_s") ||
    fail "rtmodel compare failed on the phase step"
freq_error=$("$rtmodel" compare model_frequency.csv loop_frequency.csv --column frequency --from "$settle_s") ||
    fail "rtmodel compare failed on the frequency step"

echo "lock figures: 20 transistor cycles started in lock, $(calc "$window_s * 1e6") to $(calc "$lock_stop_s * 1e6") us"
echo "step responses: transistors and model, $(calc "$after_s * 1e6") us after each step"
awk -v w="$worst" 'BEGIN { printf "lock_error_ps = %.1f\n", (w < 0 ? -w : w) }'
awk -v f="$hz" 'BEGIN { e = 100 * (f / 600e6 - 1); printf "freq_error_pct = %.4f\n", (e < 0 ? -e : e) }'
awk -v i="$current" -v v="$vdd" 'BEGIN { printf "power_mw = %.3f\n", -i * v * 1e3 }'
echo "phase_step_error_pct = $(awk '$1 == "error_pct" { print $2 }' <<< "$phase_error")"
echo "freq_step_error_pct = $(awk '$1 == "error_pct" { print $2 }' <<< "$freq_error")"
echo "transistor runs: phase step $(cpu_seconds loop_phase) s, frequency step $(cpu_seconds loop_frequency) s, lock $(cpu_seconds loop_lock) s of CPU"
