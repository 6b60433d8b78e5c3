#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"

mode=${1:?model, loop or plant}
[[ $mode == model || $mode == loop || $mode == plant ]] || { echo "model.sh: model, loop or plant, not $mode" >&2; exit 2; }
bench_init "$mode"
# make loop-behavioural sets LOOP_SETTLE_ONLY for the settling run alone, with the block runs
# that fit it.
settle_only=0
[[ $mode != loop || ${LOOP_SETTLE_ONLY:-0} != 1 ]] || settle_only=1
rtmodel=${RTMODEL:-$root/build/bin/rtmodel}
[[ -x $rtmodel ]] || fail "$rtmodel is missing (make model)"
temp=${SIGNOFF_TEMP:?}
# The sign-off starts the loop at its last corner only once a model run has ended, so the model
# takes four at once and the loop three.
jobs=${BENCH_JOBS:-4}
[[ $mode != loop ]] || jobs=${BENCH_JOBS:-3}
# The plant bench serves the filter fault, and signoff runs the faults two at a time on two cores
# each after every row, so it too takes four at once and the two faults fill the eight cores.
reference_hz=50e6
level=$(calc "$vdd / 2")

# RELOCK ALONE
# Away from its corner's own temperature the model bench serves the relock_125 row alone, whose
# relock runs read no noise term. There it takes vcobias's pole from the noise bench's first runs,
# as the plant bench does, and leaves out the rest of the noise runs, the edge runs and the model's
# summary, level and supply runs, whose figures no row reads at that temperature. The corner's
# temperature is the one that the locked limits file gives it. A corner that the file does not
# name, such as a crossing run outside CI, gets the whole bench.
corner_temp=$(awk -v name="${SIGNOFF_CORNER:?}" '
    /^\[\[/ { in_corner = ($0 == "[[corner]]"); found = 0 }
    in_corner && $1 == "name" && $3 == "\"" name "\"" { found = 1 }
    in_corner && found && $1 == "temp" { print $3; exit }' "$root/signoff/rintile.limits.toml")
relock_only=0
if [[ $mode == model && -n $corner_temp ]]; then
    [[ $corner_temp =~ ^-?[0-9.]+$ ]] || fail "signoff/rintile.limits.toml gives corner $SIGNOFF_CORNER the temperature '$corner_temp'"
    awk -v a="$temp" -v b="$corner_temp" 'BEGIN { exit !(a == b) }' || relock_only=1
fi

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
speed=$(corner_speed "$temp")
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
bands_deck() {
    local name=$1 vctrl=$2 fields fastest
    shift 2
    code_plan "$name" period_ns "$vctrl" "$@"
    mapfile -t fields < <(plan_fields "$name")
    fastest=$(printf '%s\n' "$@" | sort -n | tail -1)
    write_deck "$root/benches/model/bands.sp" "$name.sp" "${fields[@]}" "VCTRL=$vctrl" "VDD=$vdd" "TEMP=" \
        "STEP=$(awk -v p="$(period_ns "$fastest" "$vctrl")" 'BEGIN { printf "%.4fn", p / 50 }')" \
        "STOP=$(plan_stop "$name")n" "WAVE=$name.txt"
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
# Nine codes at 20 mV inside each end of the central 80% of the control range fit the band
# law period = a/(n + b) + c at each voltage, n the fixed legs. Slow and fast codes run apart,
# each at its own time step.
law_low=$vctrl_inner_low
law_high=$vctrl_inner_high
echo "band vctrl period_s" > band_points.txt
bands_runs=()
# The plant and loop benches fit the law on four of these codes at each voltage, whose runs take
# about half the CPU of the nine codes' runs. The plant's bandwidths stay within 0.7% of the nine
# codes' at tt and ff_cold. At ss_hot the least falls 1.7% (level 6, band 28). The fit on four codes
# takes 1.3% of it, and band 31 at 0.72 V the rest, since it reads 0.5% slow after the longer step
# from band 16. The loop's runs hold the preset band alone, whose line comes from its own runs, and
# the four codes named the same preset band as the nine at every corner in the CI run of revision
# 44eea62 (bands 16, 27 and 8 at tt, ss_hot and ff_cold).
for vctrl in "$law_low" "$law_high"; do
    if [[ $mode != model ]]; then
        bands_deck "bands_${vctrl}_slow" "$vctrl" 0 8
        bands_deck "bands_${vctrl}_fast" "$vctrl" 16 31
    else
        bands_deck "bands_${vctrl}_slow" "$vctrl" 0 4 12 8
        bands_deck "bands_${vctrl}_fast" "$vctrl" 16 20 28 24 31
    fi
    bands_runs+=("bands_${vctrl}_slow" "bands_${vctrl}_fast")
done
# The model restarts at every level. The loop's runs restart at level 6 alone, N = 12.
restart_levels=(0 1 2 3 4 5 6)
[[ $mode == model ]] || restart_levels=(6)
node_deck node_ac "$vdd" 0 "$vctrl_mid"
node_deck node_preset 0 "$vdd" "$(calc "$vdd / 2 + 0.05")"
write_deck "$root/benches/model/leak.sp" node_leak.sp "VDD=$vdd" "VCTRL=$vctrl_mid"

# The restart runs and the model's edge noise runs, the longest tasks, start first.
[[ $mode == plant ]] || task restart sub_bench restart restart.sh "${restart_levels[@]}"
[[ $mode != model ]] || (( relock_only )) || task edges sub_bench edges edges.sh
for run in "${bands_runs[@]}"; do
    task "$run" run_spice "$run" "$run.txt"
done
[[ $mode == plant ]] || task pfd_late sub_bench pfd_late pfd_late.sh coarse
if (( ! settle_only )); then
    task node_ac run_spice node_ac
    task node_preset run_spice node_preset
    [[ $mode == plant ]] || task node_leak run_spice node_leak
    task cp_current sub_bench cp_current cp_current.sh
    task cp_pulse sub_bench cp_pulse cp_pulse.sh
    [[ $mode == plant ]] || task vmon sub_bench vmon vmon.sh
fi
tasks_wait

for run in "${bands_runs[@]}"; do
    vctrl=${run#bands_}
    plan_periods "$run" "v(clk_out)" "${vctrl%%_*}" >> band_points.txt
done

# BAND LAW
# The law is fitted at each voltage, and the band whose period at vctrl_mid, halfway along its
# line, is nearest 1/600 MHz is taken.
band_600=$(figure band band-law band_points.txt --legs "$fixed_legs" --low "$law_low" --high "$law_high" \
    --target 600e6 --bands 32)

# CONTROL NODE FIGURES
# Admittance at 10 Hz gives C1 + C2. At 10 MHz the branch R + 1/(s C1) is taken out of the
# admittance by a few fixed-point steps, which give R and C2 (the capacitance of every block on
# vctrl counts with C2). Higher up, the vcobias follower's input adds a negative conductance that
# reads R 9% high at 100 MHz. The preset switch is taken from a 50 mV offset from vmid. Each
# block's leakage into vctrl is read at vctrl_mid with the pump open.
if (( ! settle_only )); then
    vmid=$(measured "v(vmid)" node_ac.log)
    "$rtmeas" filter-fit --g-low "$(measured "real(y_low)" node_ac.log)" --b-low "$(measured "imag(y_low)" node_ac.log)" \
        --f-low 10 --g-high "$(measured "real(y_high)" node_ac.log)" --b-high "$(measured "imag(y_high)" node_ac.log)" \
        --f-high 1e7 > filter.txt || fail "the control node's admittance gave no filter"
    r_filter=$(awk '$1 == "r_ohm" { print $2 }' filter.txt)
    c1_filter=$(awk '$1 == "c1_f" { print $2 }' filter.txt)
    c2_filter=$(awk '$1 == "c2_f" { print $2 }' filter.txt)
    preset_vmid=$(measured "v(vmid)" node_preset.log)
    preset_current=$(measured "i(vprobe)" node_preset.log)
    r_preset=$(awk -v a="$(calc "$vdd / 2 + 0.05")" -v m="$preset_vmid" -v i="$preset_current" \
        'BEGIN { printf "%.4g", (a - m) / (i < 0 ? -i : i) }')
fi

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

"$rtmeas" line "$line_low" "$(fixed_hz fixed_line_low "$vdd")" "$line_high" "$(fixed_hz fixed_line_high "$vdd")" \
    --target 600e6 --min "$vctrl_low" --max "$vctrl_high" > line_600.txt || fail "band $band_600 has no line to 600 MHz"
p0_600=$(awk '$1 == "p0" { print $2 }' line_600.txt)
p1_600=$(awk '$1 == "p1" { print $2 }' line_600.txt)
vctrl_600=$(awk '$1 == "vctrl" { printf "%.4f", $2 }' line_600.txt)
kvco_600=$(awk '$1 == "kvco_hz_per_v" { printf "%.0f", $2 / 1e6 }' line_600.txt)
kvco_600_hz=$(awk '$1 == "kvco_hz_per_v" { print $2 }' line_600.txt)

settle_run() {
    sub_bench settle loop/settle.sh "$band_600" "$vctrl_600" "$p0_600" "$p1_600" \
        "$(value retime_ckq_ns pfd_late.out)" "$(value skew_level6_ps restart.out)"
}
if (( settle_only )); then
    echo "preset_band = $band_600"
    echo "preset_vctrl_v = $vctrl_600"
    settle_run
    exit 0
fi

if [[ $mode == model ]]; then
    if (( relock_only )); then
        task pole sub_bench pole noise.sh "$band_600" "$vctrl_600" "$kvco_600_hz" pole
    else
        task noise sub_bench noise noise.sh "$band_600" "$vctrl_600" "$kvco_600_hz"
    fi
    fixed_deck fixed_cold "$band_600" "$vctrl_mid" "$vdd" -40
    fixed_deck fixed_hot "$band_600" "$vctrl_mid" "$vdd" 125
    fixed_deck fixed_low "$band_600" "$vctrl_mid" "$(calc "$vdd - 0.03")" "$temp"
    fixed_deck fixed_high "$band_600" "$vctrl_mid" "$(calc "$vdd + 0.03")" "$temp"
    for run in fixed_cold fixed_hot fixed_low fixed_high; do
        task "$run" run_spice "$run" "$run.txt"
    done
    tasks_wait
    drift=$(figure per_unit relative "$(fixed_hz fixed_cold "$vdd")" "$(fixed_hz fixed_hot "$vdd")" --span 165)
    push=$(figure per_unit relative "$(fixed_hz fixed_low "$(calc "$vdd - 0.03")")" \
        "$(fixed_hz fixed_high "$(calc "$vdd + 0.03")")" --span 0.06)
fi

# VCOBIAS POLE
# The plant bench and the model's relock runs take the loop gain's vcobias pole from the noise
# bench's first runs alone; the relock runs start it beside their drift and pushing runs.
if [[ $mode == plant ]]; then
    task pole sub_bench pole noise.sh "$band_600" "$vctrl_600" "$kvco_600_hz" pole
    tasks_wait
fi

# PLANT
# pump_line up|dn: the pump current in pulses at 0.60 V, the model's reference point, with the
# slope of its DC values 20 mV inside the ends of the central 80% of the control range, scaled
# by pulses over DC at vctrl_mid. Pulses deliver 3 to 4% less than DC, because part of the
# current follows vctrl's ramp into the pump's own nodes.
pump_line() {
    awk -v a="$(value "icp_${1}_$(vctrl_tag "$law_low")_ua" cp_current.out)" \
        -v b="$(value "icp_${1}_$(vctrl_tag "$law_high")_ua" cp_current.out)" \
        -v m="$(value "icp_${1}_$(vctrl_tag "$vctrl_mid")_ua" cp_current.out)" -v p="$(value "${1}_ua" cp_pulse.out)" \
        -v span="$(calc "$law_high - $law_low")" -v k="$1" \
        'BEGIN { printf "icp_%s.a %.6e\nicp_%s.b %.6e\n", k, p * 1e-6, k, (b - a) / span * p / m * 1e-6 }'
}
# The netlist marks each block that signoff took from an extraction.
extracted=$(awk '/^\* [a-z_]+, extracted/ { sub(/,$/, "", $2); printf "%s%s", (n++ ? " and " : ""), $2 }' "$SIGNOFF_NETLIST")
{
    echo "# generated by benches/model.sh from ngspice runs of the blocks at this corner: ${extracted:-no block} extracted, the other blocks schematic"
    echo "corner ${SIGNOFF_CORNER:-unknown}"
    echo "vdd $vdd"
    echo "temp $temp"
    echo "reference_hz $reference_hz"
    # Every band follows the law's line between its two voltages, except the preset band, whose
    # line comes from its own runs either side of vctrl_mid.
    echo "# bands other than $band_600 follow the band law fitted at $law_low and $law_high V"
    "$rtmeas" plant-bands band_points.txt --legs "$fixed_legs" --low "$law_low" --high "$law_high" --bands 32 \
        --preset "$band_600" --p0 "$p0_600" --p1 "$p1_600" || fail "the band lines could not be written"
    [[ $mode != model ]] || echo "drift_per_k $drift"
    [[ $mode != model ]] || echo "push_per_v $push"
    [[ $mode != loop ]] || echo "# drift and pushing are not measured for the loop runs, which hold temperature and supply"
    [[ $mode != loop ]] || echo "drift_per_k 0"
    [[ $mode != loop ]] || echo "push_per_v 0"
    pump_line up
    pump_line dn
    echo "pump.width_offset_s $(calc "0.5 * ($(value up_width_offset_ps cp_pulse.out) + $(value dn_width_offset_ps cp_pulse.out)) * 1e-12")"
    echo "pump.first_ratio $(calc "$(value first_ratio_pct cp_pulse.out) / 100")"
    if [[ $mode != plant ]]; then
        echo "leak_a $(measured leak_pump_a node_leak.log)"
        echo "leak.filter_a $(measured leak_filter_a node_leak.log)"
        echo "leak.vmon_a $(measured leak_vmon_a node_leak.log)"
        echo "leak.vcobias_a $(measured leak_vcobias_a node_leak.log)"
    fi
    echo "filter.r_ohm $r_filter"
    echo "filter.c1_f $c1_filter"
    echo "filter.c2_f $c2_filter"
    if [[ $mode != plant ]]; then
        echo "pfd.reset_s $(calc "$(value reset_pulse_ns pfd_late.out) * 1e-9")"
        echo "pfd.late_lead_s $(calc "$(value late_threshold_lead_ns pfd_late.out) * 1e-9")"
        echo "pfd.late_lag_s $(calc "$(value late_threshold_lag_ns pfd_late.out) * 1e-9")"
        echo "retime.clk_to_q_s $(calc "$(value retime_ckq_ns pfd_late.out) * 1e-9")"
        [[ $mode == model ]] || echo "# the loop runs restart at level 6 alone, so the other levels are not measured"
        for index in "${restart_levels[@]}"; do
            echo "restart.$index.skew_s $(calc "$(value "skew_level${index}_ps" restart.out) * 1e-12")"
        done
    fi
    echo "preset.r_ohm $r_preset"
    echo "vmid_v $vmid"
    if [[ $mode != plant ]]; then
        echo "vmon.high_v $(value high_rise_v vmon.out)"
        echo "vmon.low_v $(value low_fall_v vmon.out)"
        echo "vmon.hysteresis_v $(calc "$(value hysteresis_mv vmon.out) * 1e-3")"
    fi
    if [[ $mode == model ]] && (( ! relock_only )); then
        [[ -s noise/plant_noise.txt ]] || fail "the noise run wrote no plant_noise.txt"
        [[ -s edges/plant_edges.txt ]] || fail "the edge run wrote no plant_edges.txt"
        cat noise/plant_noise.txt edges/plant_edges.txt
    fi
    if [[ $mode == plant ]] || (( relock_only )); then
        [[ -s pole/plant_pole.txt ]] || fail "the pole run wrote no plant_pole.txt"
        cat pole/plant_pole.txt
    fi
} > plant.txt

echo "preset_band = $band_600"
echo "preset_vctrl_v = $vctrl_600"
echo "preset line: band $band_600 reaches 600 MHz at $vctrl_600 V with Kvco $kvco_600 MHz/V"

# RESTART AND PUMP ROWS
# The model's restart runs cover levels 0 to 6 and its pump-pulse run is the pump_first_pulse
# bench's, so the restart and pump_first_pulse rows read them here rather than from benches of
# their own that would repeat the same runs at each corner.
if [[ $mode == model ]]; then
    echo "restart_skew_ps = $(value skew_ps restart.out)"
    echo "restart_first_pulse_ns = $(value first_pulse_ns restart.out)"
    echo "pump_first_ratio_pct = $(value first_ratio_pct cp_pulse.out)"
fi

# NOISE GAINS
# The noise and pole runs weight vcobias's small-signal gains by the ring's sensitivities to vbp,
# vbn and the group nets. Their sum from vctrl is held to the line's Kvco.
if [[ $mode != loop ]]; then
    gain_out=noise.out
    if [[ $mode == plant ]] || (( relock_only )); then gain_out=pole.out; fi
    gain_error=$(value gain_error_pct "$gain_out")
    echo "noise gains: summed from vctrl $(value vctrl_gain_mhz_per_v "$gain_out") MHz/V against Kvco $(value kvco_mhz_per_v "$gain_out") MHz/V, ${gain_error}%"
    awk -v e="$gain_error" 'BEGIN { printf "noise_gain_error_pct = %.2f\n", (e < 0 ? -e : e) }'
fi

# LOOP MODEL
# The plant bench reads no leakage, detector, restart, vmon or noise keys, which the loop's gain
# and phase do not use.
if [[ $mode == plant ]]; then
    "$rtmodel" loop plant.txt > loop.out || fail "rtmodel loop failed"
    cat loop.out
    exit 0
fi
if (( relock_only )); then
    echo "model at $temp C, away from corner $SIGNOFF_CORNER's $corner_temp C: relock alone, without the noise and edge runs"
    "$rtmodel" relock plant.txt > relock.out || fail "rtmodel relock failed"
    cat relock.out
    exit 0
fi
if [[ $mode == model ]]; then
    "$rtmodel" summary plant.txt --csv phase_noise.csv > summary.out || fail "rtmodel summary failed"
    "$rtmodel" relock plant.txt > relock.out || fail "rtmodel relock failed"
    "$rtmodel" level plant.txt > level.out || fail "rtmodel level failed"
    "$rtmodel" supply plant.txt > supply.out || fail "rtmodel supply failed"
    cat summary.out relock.out level.out supply.out
    exit 0
fi

# TRANSISTOR LOOP
# Two transistor runs side by side from the same presets, each followed for 0.5 us after its step,
# where the model's distance from the transistors peaks. The phase-step run starts in lock and
# holds 0.5 us before its 2.5 ns step, and its last 20 reference cycles before the step give the
# output frequency, the power and the edge count. The frequency-step run keeps its 0.5% step at
# 0.2 us: taken at 0.1 us, the model's distance from the transistors was 22.7% at tt, against
# 14.8%. A loop settled from a phase error takes about 2 us, over 30 minutes a corner on
# transistors, so the settling run beside them holds ring, vcobias and divider behavioural and
# gives the lock error. Every phase error is read at the ports, ref_clk against fb_clk.
top=$root/circuits/rintile_analog.sp
ref_node=ref_clk
fb_node=fb_clk
max_step=33p
phase_at_s=0.5e-6
frequency_at_s=0.2e-6
after_s=0.5e-6
window_s=$(calc "$phase_at_s - 20 * 20e-9")
phase_step_s=2.5e-9
freq_step=0.005

declare -A step_at=([phase]=$phase_at_s [frequency]=$frequency_at_s)
declare -A step_size=([phase]=$phase_step_s [frequency]=$freq_step)
declare -A stop_at
for kind in phase frequency; do
    stop_at[$kind]=$(calc "${step_at[$kind]} + $after_s")
    write_deck "$root/benches/loop/lock.sp" "loop_$kind.sp" $(band_fields "$band_600" "$vdd") "TOP=$top" \
        "REFERENCE=$(reference_pwl "$kind" "${step_at[$kind]}" "${step_size[$kind]}" "${stop_at[$kind]}")" "VCTRL=$vctrl_600" \
        "STOP=${stop_at[$kind]}" "MAXSTEP=$max_step" "POWER_FROM=$window_s" "POWER_TO=$phase_at_s" \
        "REF=$ref_node" "FB=$fb_node" "WAVE=loop_$kind.txt"
done
for kind in phase frequency; do
    task "loop_$kind" run_spice "loop_$kind" "loop_$kind.txt"
done
task settle settle_run
"$rtmodel" step plant.txt --band "$band_600" --vctrl "$vctrl_600" --ndiv 12 --stop "${stop_at[phase]}" \
    --phase-step "$phase_step_s" --at "$phase_at_s" --csv model_phase.csv > model_phase.out ||
    fail "rtmodel step with the phase step failed"
"$rtmodel" step plant.txt --band "$band_600" --vctrl "$vctrl_600" --ndiv 12 --stop "${stop_at[frequency]}" \
    --freq-step "$freq_step" --at "$frequency_at_s" --csv model_frequency.csv > model_frequency.out ||
    fail "rtmodel step with the frequency step failed"
wait
cat settle.out
tasks_wait

# RESPONSES
# One row for every reference edge after the pump closes: time, phase error, vctrl, and the
# output frequency over the feedback cycle that ends at the paired edge.
for kind in phase frequency; do
    last=$(awk 'END { print $1 }' "loop_$kind.txt")
    awk -v t="$last" -v s="${stop_at[$kind]}" 'BEGIN { exit !(t >= 0.999 * s) }' || fail "loop_$kind stopped at $last s"
    "$rtmeas" response "loop_$kind.txt" "v($ref_node)" "v($fb_node)" "v(vctrl)" --ratio 12 --from 24e-9 \
        --to "${stop_at[$kind]}" --level "$level" > "loop_$kind.csv" || fail "rtmeas response failed on loop_$kind"
    (( $(wc -l < "loop_$kind.csv") > 20 )) || fail "loop_$kind has too few compared edges"
done

# LOCK FIGURES
# From the phase-step run's last 20 reference cycles before its step: the output frequency against
# 600 MHz, the supply power and the feedback edges against the reference edges. After the step,
# the change of vctrl over five reference cycles must move the period the way that shrinks the error.
count=$("$rtmeas" settle loop_phase.txt "v($ref_node)" "v($fb_node)" --limit 50p --from "$window_s" --to "$phase_at_s" \
    --level "$level") || fail "rtmeas settle failed on the lock window"
edges=$(awk '$1 == "edges" { print $2 }' <<< "$count")
[[ $edges -eq 20 ]] || fail "the lock window holds $edges reference edges, not 20"
hz=$(figure frequency_hz freq loop_phase.txt "v(clk_out)" --from "$window_s" --to "$phase_at_s" --level "$level")
current=$(measured supply_current loop_phase.log)
correction_from=$(calc "$phase_at_s + 11e-9")
correction=$("$rtmeas" correction loop_phase.txt "v($ref_node)" "v($fb_node)" "v(vctrl)" --slope "$p1_600" \
    --from "$correction_from" --to "$(calc "$correction_from + 5 * 20e-9")" --level "$level") ||
    fail "rtmeas correction failed after the phase step"

# COMPARISON
phase_error=$("$rtmodel" compare model_phase.csv loop_phase.csv --column phase --from "$phase_at_s") ||
    fail "rtmodel compare failed on the phase step"
freq_error=$("$rtmodel" compare model_frequency.csv loop_frequency.csv --column frequency --from "$frequency_at_s") ||
    fail "rtmodel compare failed on the frequency step"

echo "freq_error_pct, power_mw, lock_count_error: phase-step run on transistors, started in lock, $(calc "$window_s * 1e6") to $(calc "$phase_at_s * 1e6") us, before its step"
echo "correction_sign_ok: phase-step run, vctrl over the five reference cycles after its step"
echo "step responses: transistors and model, phase step $(calc "$phase_at_s * 1e6") to $(calc "${stop_at[phase]} * 1e6") us, frequency step $(calc "$frequency_at_s * 1e6") to $(calc "${stop_at[frequency]} * 1e6") us"
awk -v f="$hz" 'BEGIN { e = 100 * (f / 600e6 - 1); printf "freq_error_pct = %.4f\n", (e < 0 ? -e : e) }'
awk -v i="$current" -v v="$vdd" 'BEGIN { printf "power_mw = %.3f\n", -i * v * 1e3 }'
echo "lock_count_error = $(awk '$1 == "count_error" { print $2 }' <<< "$count")"
echo "correction_sign_ok = $(awk '$1 == "reduces" { print $2 }' <<< "$correction")"
echo "correction_vctrl_mv = $(awk '$1 == "vctrl_change_v" { printf "%.2f", $2 * 1e3 }' <<< "$correction")"
echo "phase_step_error_pct = $(awk '$1 == "error_pct" { print $2 }' <<< "$phase_error")"
echo "freq_step_error_pct = $(awk '$1 == "error_pct" { print $2 }' <<< "$freq_error")"
echo "transistor runs: phase step $(cpu_seconds loop_phase) s, frequency step $(cpu_seconds loop_frequency) s of CPU"
