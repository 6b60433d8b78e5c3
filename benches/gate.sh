#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init gate
source "$root/benches/duty/law.sh"
template=$root/benches/gate/ring.sp
level=$(calc "$vdd/2")
targets=(300e6 600e6)
points=20
hold_cycles=2
: > gate_points.txt

# sweep_sources PERIOD START FILE writes the clk_en stimulus of one frequency. Point k holds
# clk_en low for hold_cycles and then high for as many. Its window is sampled on the tap's
# rising edge and delayed by k/points of the nominal period, so both edges of point k meet the
# ring at the same phase even though the ring runs a few % off its target.
sweep_sources() {
    local period=$1 start=$2 file=$3 k on off delay windows=() sampled=() late=()
    {
        echo "* CLK_EN SWEEP"
        echo ".model sweep_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)"
        echo ".model sweep_window adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)"
        echo ".model sweep_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)"
        echo ".model sweep_nor d_nor(rise_delay=1p fall_delay=1p)"
        echo ".model sweep_drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)"
        echo "atap [tap_out] [tap_clock] sweep_sense"
        for ((k = 0; k < points; k++)); do
            on=$(calc "$start + (2*$hold_cycles*$k + 0.5)*$period")
            off=$(calc "$on + $hold_cycles*$period")
            delay=$(calc "1e-12 + $k*$period/$points")
            echo "vwindow$k window$k 0 pwl(0 0 $on 0 $(calc "$on + 10e-12") 1 $off 1 $(calc "$off + 10e-12") 0)"
            echo "asample$k window${k}_d tap_clock null null held$k null sweep_ff"
            echo "adelay$k held$k late$k sweep_delay$k"
            echo ".model sweep_delay$k d_buffer(rise_delay=$delay fall_delay=$delay)"
            windows+=("window$k")
            sampled+=("window${k}_d")
            late+=("late$k")
        done
        echo "awindow [${windows[*]}] [${sampled[*]}] sweep_window"
        echo "anor [${late[*]}] enable sweep_nor"
        echo "adrive [enable] [clk_en_source] sweep_drive"
    } > "$file"
}

period_law

# SWEEP
# Each frequency runs from the ring's start at 4 ns, with 16 ns to settle before the first point.
for target in "${targets[@]}"; do
    read -r band vctrl < <(choose_setting "$target")
    check_setting "$target" "$band" "$vctrl"
    name=gate_$(calc "$target/1e6")
    period=$(calc "1/$target")
    settle=20e-9
    stop=$(calc "$settle + (2*$hold_cycles*$points + 2)*$period")
    sweep_sources "$period" "$settle" "${name}_sweep.sp"
    mapfile -t bands < <(band_sources 0 1 "$band")
    write_deck "$template" "$name.sp" "${bands[@]}" "VCTRL=$vctrl" "STOP=$stop" \
        "SWEEP=$PWD/${name}_sweep.sp" "MAXSTEP=$(calc "$period/50")" "WAVE=$name.txt"
    run_spice "$name" "$name.txt"

    ring=$(figure period_s freq "$name.txt" "v(tap_out)" --from "$settle" --to "$stop" --level "$level")
    awk -v p="$ring" -v t="$period" 'BEGIN { e = t/p - 1; exit !(e*e <= 0.05*0.05) }' ||
        fail "band $band at $vctrl V runs with a period of $ring s, more than 5% off $period s"
    falls=$("$rtmeas" edges "$name.txt" "v(clk_en)" --fall --from "$settle" --level "$level" | grep -c '^edge') ||
        fail "no falling edge of clk_en in $name.txt"
    [[ $falls -eq $points ]] || fail "clk_en fell $falls times in $name.txt, not $points"

    high=$(figure narrowest_high_s pulses "$name.txt" "v(clk_out)" --from "$settle" --to "$stop" --level "$level")
    low=$(figure narrowest_low_s pulses "$name.txt" "v(clk_out)" --from "$settle" --to "$stop" --level "$level")
    count=$(figure pulses pulses "$name.txt" "v(clk_out)" --from "$settle" --to "$stop" --level "$level")
    (( count < 3*points*hold_cycles )) ||
        fail "clk_out gave $count pulses at $target Hz, so clk_en did not stop it at every point"
    echo "$target $band $vctrl $ring $(calc "100*$high/$ring") $(calc "100*$low/$ring") $count $(cpu_seconds "$name")" \
        >> gate_points.txt
done

# FIGURES
awk '{ printf "gate at %d MHz: shortest high %.2f %%, shortest low %.2f %% of %.1f ps, %d pulses (band %d, vctrl %s V)\n",
    $1/1e6, $5, $6, $4*1e12, $7, $2, $3 }' gate_points.txt
echo "CPU: law $(law_cpu) s, sweeps $(awk '{ printf "%s s ", $8 }' gate_points.txt)"
awk 'NR == 1 || $5 < high { high = $5 } NR == 1 || $6 < low { low = $6 }
    END { printf "shortest_high_pct = %.2f\nshortest_low_pct = %.2f\nshortest_pulse_pct = %.2f\n",
        high, low, (high < low ? high : low) }' gate_points.txt
