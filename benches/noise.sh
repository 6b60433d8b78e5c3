#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init noise

band=${1:?usage: noise.sh BAND VCTRL KVCO}
vctrl=${2:?usage: noise.sh BAND VCTRL KVCO}
kvco=${3:?usage: noise.sh BAND VCTRL KVCO}
[[ $band =~ ^[0-9]+$ ]] && (( band <= 31 )) || fail "band $band is not a code from 0 to 31"
awk -v v="$vctrl" 'BEGIN { exit !(v + 0 == v && v >= 0.3 && v <= 0.9) }' || fail "vctrl $vctrl is outside 0.30 to 0.90 V"
awk -v k="$kvco" 'BEGIN { exit !(k + 0 == k && k > 1e8 && k < 5e9) }' || fail "Kvco $kvco Hz/V is outside 0.1 to 5 GHz/V"
# With the argument pole the bench ends once vcobias's pole is fitted.
part=${4:-all}
[[ $part == all || $part == pole ]] || fail "all or pole, not $part"

ring_port="vbp vbn band0 band1 band2 band3 band4 ring_en ref_clk tap_div tap_out vdd vss"
port=$(awk 'tolower($1) == ".subckt" && tolower($2) == "ring" { $1 = ""; $2 = ""; print tolower($0) }' "$SIGNOFF_NETLIST" | xargs)
[[ $port == "$ring_port" ]] || fail "the ring's port is '$port', the bench expects '$ring_port'"

# HELD STAGE
# Stage 4 drives tap_out from tap_div. In the schematic its devices are those of the instance
# xstage4, and its legs those of ring_legs. The extracted ring is flat, and there the stage's
# devices are those on its leg nodes xstage4_sp and xstage4_sn, and its legs the ones among
# them gated by a bias or group net.
stage_cell=ring
stage_nodes="xstage4_sp xstage4_sn"
grep -qi '^\.subckt ring_legs ' "$SIGNOFF_NETLIST" && { stage_cell=ring_legs; stage_nodes=""; }
stage_devices=$(awk -v cell="$stage_cell" -v nodes="$stage_nodes" '
    BEGIN { for (i = split(nodes, list, " "); i > 0; i--) wanted[list[i]] = 1 }
    tolower($1) == ".subckt" { inside = (tolower($2) == cell) }
    inside && $1 ~ /^[Xx]/ && tolower($6) ~ /^sg13_lv_[np]mos$/ {
        on = (nodes == "")
        for (i = 2; i <= 5; i++) if (tolower($i) in wanted) on = 1
        if (!on) next
        m = 1
        for (i = 7; i <= NF; i++) if (tolower($i) ~ /^m=/) m = substr($i, 3)
        print tolower($1), tolower($3), m
    }' "$SIGNOFF_NETLIST")
held_devices=n.xring.xstage4.
[[ $stage_cell == ring_legs ]] || held_devices=$(awk '{ printf "n.xring.%s. ", $1 }' <<< "$stage_devices")
declare -A legs
while read -r gate count; do
    legs[$gate]=$count
done < <(awk '$2 ~ /^(vb[np]|g[np][0-4])$/ { count[$2] += $3 } END { for (g in count) print g, count[g] }' <<< "$stage_devices")
for gate in vbn vbp gn0 gn1 gn2 gn3 gn4 gp0 gp1 gp2 gp3 gp4; do
    [[ -n ${legs[$gate]:-} ]] || fail "the ring's stage 4 has no legs on $gate"
done

stages=5
kicks=24
charge=5e-15             # about 2% of the swing charge of a stage output
amplitude=$(calc "$charge/15e-12")
first=30e-9
step_volts=2e-3
max_step=$(calc "1/600e6/100")

bits=()
for bit in 0 1 2 3 4; do
    bits+=("BAND$bit={$(( (band >> bit) & 1 ))*vdd}")
done
level=$(calc "$vdd/2")

# read_figure NAME FILE prints the value of one figure that rtmeas wrote to FILE.
read_figure() {
    awk -v n="$1" '$1 == n { print $2 }' "$2"
}

# SETTLED RUNS
# The period drifts by almost 1% over the first 20 ns after the start, so the kicks begin at
# 30 ns and are placed from the clean stretch before them. Two more runs start from their own
# operating point with vbn or vbp raised by 2 mV, so the group nets behind the band switches
# have settled there too. They lag a step made during the run. All three are read over the same
# window.
clean=(23.5e-9 29e-9)
window=(30e-9 50e-9)
declare -A step_fields=([settled]="0 0|0 0" [step_n]="0 $step_volts|0 0" [step_p]="0 0|0 $step_volts")
for run in settled step_n step_p; do
    write_deck "$root/benches/noise/kicks.sp" $run.sp "${bits[@]}" "VCTRL=$vctrl" "KICKS=0 0 1e-9 0" \
        "STEP_N=${step_fields[$run]%|*}" "STEP_P=${step_fields[$run]#*|}" "MAXSTEP=$max_step" "STOP=${window[1]}" \
        "WAVE=$run.txt"
done
run_side_by_side 3 settled step_n step_p
for run in settled step_n step_p; do
    end=$(awk 'END { print $1 }' $run.txt)
    awk -v t="$end" -v s="${window[1]}" 'BEGIN { exit !(t >= 0.999*s) }' || fail "the $run run stopped at $end s"
done

"$rtmeas" sensitivity "v(tap_div)" settled.txt step_n.txt step_p.txt --from "${window[0]}" --to "${window[1]}" \
    --step $step_volts --level "$level" > steps.txt || fail "the frequency sensitivities could not be read"
period_a=$(figure period_s freq settled.txt "v(tap_div)" --from "${clean[0]}" --to "${clean[1]}" --level "$level")
period=$(read_figure period_s steps.txt)
drift=$(read_figure drift_pct steps.txt)
sense_n=$(read_figure sensitivity_1 steps.txt)
sense_p=$(read_figure sensitivity_2 steps.txt)
f0=$(calc "1/$period")
awk -v f="$f0" 'BEGIN { exit !(f > 450e6 && f < 750e6) }' ||
    fail "the ring runs at $f0 Hz, not near 600 MHz, at band $band and vctrl $vctrl V"
awk -v d="$drift" 'BEGIN { exit !(d < 0.1 && d > -0.1) }' ||
    fail "the ring moves by $drift% over ${window[0]} to ${window[1]} s, so it has not settled"

# FREQUENCY GAINS
# Frequency gains of the fixed legs and of each enabled leg group (GHz/V)
gains=()
for side in n p; do
    sense=sense_$side
    active=${legs[vb$side]}
    for bit in 0 1 2 3 4; do
        (( (band >> bit) & 1 )) && active=$(( active + ${legs[g$side$bit]} ))
    done
    gains+=("GAIN_${side^^}=$(calc "${!sense}*1e-9*${legs[vb$side]}/$active")")
    for bit in 0 1 2 3 4; do
        gains+=("GAIN_${side^^}$bit=$(calc "${!sense}*1e-9*$(( (band >> bit) & 1 ))*${legs[g$side$bit]}/$active")")
    done
done
write_deck "$root/benches/noise/bias_pole.sp" bias_pole.sp "${bits[@]}" "VCTRL=$vctrl" "${gains[@]}"

# VCOBIAS POLE
# The phase of vctrl to the ring's frequency from 0.1 to 10 MHz, around the loop's bandwidth,
# fitted as one pole.
# The same deck sums the sensitivities through vcobias's small-signal gains at 10 kHz, which must
# give Kvco, the line's slope at this band and vctrl.
fit_pole() {
    "$rtmeas" pole-fit bias_pole.txt phase --lo 1e5 --hi 1e7 > pole.txt || fail "no pole fits bias_pole.txt"
    pole_hz=$(read_figure pole_hz pole.txt)
    pole_worst_deg=$(read_figure worst_deg pole.txt)
    vctrl_gain=$(measured vctrl_gain bias_pole.log)
    gain_error=$(calc "100 * ($vctrl_gain / $kvco - 1)")
}

# gain_figures prints the summed gain against Kvco.
gain_figures() {
    printf "vctrl_gain_mhz_per_v = %.1f\n" "$(calc "$vctrl_gain / 1e6")"
    printf "kvco_mhz_per_v = %.1f\n" "$(calc "$kvco / 1e6")"
    printf "gain_error_pct = %.2f\n" "$gain_error"
}
if [[ $part == pole ]]; then
    run_spice bias_pole bias_pole.txt
    fit_pole
    {
        echo "# vcobias from vctrl to the ring's frequency as one pole, the ring stopped as its load, band $band at $vctrl V"
        echo "vcobias.pole_hz $pole_hz"
    } > plant_pole.txt
    printf "vcobias to the ring: one pole at %.1f MHz, within %.2f degrees of the phase from 0.1 to 10 MHz\n" \
        "$(calc "$pole_hz/1e6")" "$pole_worst_deg"
    gain_figures
    echo "pole runs: settled $(cpu_seconds settled) + $(cpu_seconds step_n) + $(cpu_seconds step_p) s, vcobias pole $(cpu_seconds bias_pole) s of CPU"
    exit 0
fi

# KICK RUNS
# Both runs kick tap_out at the same times with opposite charges. Half their difference is the
# response to one kick with the even-order part removed, so no unkicked run is needed. The shift
# of each kick is read from the edges between half a period after it and the next kick.
"$rtmeas" edges settled.txt "v(tap_out)" --from "${clean[0]}" --to "${clean[1]}" --level "$level" > clean_edges.txt ||
    fail "no rising edges of tap_out in the first clean stretch"
clean_edge=$(awk 'NR == 1 { print $2 }' clean_edges.txt)
reference=$(awk 'END { print $2 }' clean_edges.txt)
"$rtmeas" kicks settled.txt "v(tap_out)" --start "$clean_edge" --period "$period_a" --reference "$reference" \
    --first $first --count $kicks > kick_times.txt || fail "the kicks could not be placed"
stop=$(awk -v p="$period" 'END { printf "%.6e", $2 + 1.5*p }' kick_times.txt)
for run in plus minus; do
    sign=""
    [[ $run == minus ]] && sign="-"
    write_deck "$root/benches/noise/kicks.sp" $run.sp "${bits[@]}" "VCTRL=$vctrl" \
        "KICKS=0 0$(kick_pwl "$sign$amplitude" kick_times.txt 2)" "STEP_N=0 0 1e-9 0" "STEP_P=0 0 1e-9 0" \
        "MAXSTEP=$max_step" "STOP=$stop" "WAVE=$run.txt"
done
run_side_by_side 2 plus minus
for run in plus minus; do
    end=$(awk 'END { print $1 }' $run.txt)
    awk -v t="$end" -v s="$stop" 'BEGIN { exit !(t >= 0.999*s) }' || fail "the $run run stopped at $end s"
done

# IMPULSE SENSITIVITY
# The phase of each kick is taken from the rising edges of tap_out, and the shifts from both
# edges of tap_out and tap_div.
"$rtmeas" isf kick_times.txt plus.txt minus.txt "v(tap_out)" "v(tap_div)" --period "$period" --stop "$stop" \
    --level "$level" > isf.txt || fail "the kick responses could not be read"
[[ $(( $(wc -l < isf.txt) - 1 )) -eq $kicks ]] || fail "isf.txt holds $(( $(wc -l < isf.txt) - 1 )) kicks, not $kicks"

# HELD POINTS
# The stage outputs are held at the voltages that a clean cycle of the settled run shows at
# each kick's phase. vbp and vbn are held at their means over the same cycle.
"$rtmeas" points isf.txt settled.txt "v(tap_div)" "v(tap_out)" "v(xring.out1)" "v(xring.out2)" "v(xring.out5)" \
    --start "$clean_edge" --period "$period_a" > points.txt || fail "the clean cycle could not be sampled"
cycle_end=$(calc "$clean_edge + $period_a")
vbp=$(figure mean average settled.txt "v(vbp)" --from "$clean_edge" --to "$cycle_end")
vbn=$(figure mean average settled.txt "v(vbn)" --from "$clean_edge" --to "$cycle_end")

# One noise analysis a point, and the output hold's admittance at 1 GHz for the node capacitance
write_deck "$root/benches/noise/stage.sp" stage.sp "${bits[@]}" "VBP=$vbp" "VBN=$vbn" "VDD=$vdd"
{
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    while read -r k phase vin vout v1 v2 v5; do
        echo "alter vhold_in dc = $vin"
        echo "alter vhold_out dc = $vout"
        echo "alter vhold_1 dc = $v1"
        echo "alter vhold_2 dc = $v2"
        echo "alter vhold_5 dc = $v5"
        echo "noise v(sense) vhold_out dec 3 1k 100meg 1"
        echo "setplot previous"
        echo "wrdata held$k.txt all"
        echo "ac lin 1 1e9 1e9"
        echo "let cap$k = abs(imag(i(vhold_out)))/(2*pi*1e9)"
        echo "print cap$k"
        echo "destroy all"
    done < <(tail -n +2 points.txt)
    echo "quit 0"
    echo ".endc"
    echo ".end"
} >> stage.sp

# SOURCES
write_deck "$root/benches/noise/sources.sp" sources.sp "${bits[@]}" "VCTRL=$vctrl" "${gains[@]}"
rm -f held*.txt pump.txt vmid.txt ibias.txt bias.txt bias_devices.txt bias_pole.txt
run_side_by_side 2 stage sources bias_pole
for wave in pump vmid ibias bias bias_devices; do
    [[ -s $wave.txt ]] || fail "sources.sp wrote no $wave.txt"
done
[[ -s bias_pole.txt ]] || fail "bias_pole.sp wrote no bias_pole.txt"

# RING DEVICES
# Only the held stage's own devices count here. The band switches also show at its output, but
# their noise reaches every stage at once through the group gates and is counted with the bias.
keep=()
for prefix in $held_devices; do
    keep+=(--keep "$prefix")
done
: > devices.txt
while read -r k _; do
    [[ -s held$k.txt ]] || fail "stage.sp wrote no held$k.txt"
    "$rtmeas" device-noise held$k.txt --kick "$k" --cap "$(measured "cap$k" stage.log)" "${keep[@]}" --lo 1e3 \
        --hi 100e6 >> devices.txt || fail "the device noise of point $k could not be fitted"
    rm -f held$k.txt
done < <(tail -n +2 points.txt)
"$rtmeas" ring-noise isf.txt devices.txt --f0 "$f0" --charge $charge --stages $stages --vdd "$vdd" > ring.txt ||
    fail "the ring noise could not be summed"
a2_ring=$(read_figure a2 ring.txt)
a3_ring=$(read_figure a3 ring.txt)
gamma_rms=$(read_figure gamma_rms ring.txt)
gamma_dc=$(read_figure gamma_dc ring.txt)
q_max=$(read_figure q_max ring.txt)

# BIAS, MIDPOINT, PUMP AND REFERENCE CURRENT
# These are fitted over 1 kHz to 1 MHz. Their white noise rolls off above a few MHz on the
# decoupling and filter capacitors, and the model holds it flat, which overstates it there.
fit() {
    "$rtmeas" noise-fit "$1" onoise_spectrum --lo 1e3 --hi 1e6 --scale "${2:-1}" > "${1%.txt}_fit.txt" ||
        fail "no fit to $1"
    echo "$(read_figure white "${1%.txt}_fit.txt") $(read_figure flicker "${1%.txt}_fit.txt")"
}
read -r a2_bias a3_bias < <(fit bias.txt 1e-9)
read -r vmid_white vmid_flicker < <(fit vmid.txt)
read -r pump_white pump_flicker < <(fit pump.txt)
ibias=$(measured ibias_a sources.log)
read -r ibias_white ibias_flicker < <(fit ibias.txt "$ibias")
for value in a2_bias a3_bias vmid_white vmid_flicker pump_white pump_flicker ibias_white ibias_flicker; do
    [[ -n ${!value:-} ]] || fail "$value is missing"
done

fit_pole

# BIAS DEVICES
# Every device of vcobias, and the ring's band switches (the devices on a group net), under
# their schematic names, fitted as the bias total is.
awk -v cell=vcobias -f "$root/benches/device_names.awk" "$root/circuits/vcobias.sp" "$SIGNOFF_NETLIST" \
    > vcobias_names.txt || fail "the devices of vcobias could not be named"
awk -v cell=ring -f "$root/benches/device_names.awk" "$root/circuits/ring.sp" "$SIGNOFF_NETLIST" \
    > ring_names.txt || fail "the devices of the ring could not be named"
awk 'tolower($1) == ".subckt" { inside = (tolower($2) == "ring") }
    inside && $1 ~ /^[Xx]/ && tolower($6) ~ /^sg13_lv_[np]mos$/ &&
        (tolower($2) ~ /^g[np][0-9]+$/ || tolower($4) ~ /^g[np][0-9]+$/) { print tolower($1) }' \
    "$SIGNOFF_NETLIST" > switches.txt
[[ -s switches.txt ]] || fail "the ring has no band switches on its group nets"
{
    awk '{ print "xbias." $1, $2 }' vcobias_names.txt
    awk 'FNR == NR { wanted[$1] = 1; next } $1 in wanted { print "xring." $1, "ring." $2 }' switches.txt ring_names.txt
} > bias_names.txt
"$rtmeas" bias-noise bias_names.txt bias_devices.txt --top xbias --lo 1e3 --hi 1e6 --scale 1e-9 > bias_split.txt ||
    fail "the bias noise could not be split by device"
rm -f bias_devices.txt
awk '$1 == "device" { print $2, $3, $4 }' bias_split.txt > bias_fits.txt

# PLANT KEYS
{
    echo "# noise sources at band $band, vctrl $vctrl V, ring at $(calc "$f0/1e6") MHz"
    echo "noise.ring.a2 $a2_ring"
    echo "noise.ring.a3 $a3_ring"
    echo "noise.bias.a2 $a2_bias"
    echo "noise.bias.a3 $a3_bias"
    awk '{ printf "noise.bias.device.%s.a2 %s\nnoise.bias.device.%s.a3 %s\n", $1, $2, $1, $3 }' bias_fits.txt
    echo "noise.vmid.white_v2hz $vmid_white"
    echo "noise.vmid.flicker_v2 $vmid_flicker"
    echo "noise.pump.white_a2hz $pump_white"
    echo "noise.pump.flicker_a2 $pump_flicker"
    echo "noise.ibias.rel_white_1hz $ibias_white"
    echo "noise.ibias.rel_flicker $ibias_flicker"
    echo "# vcobias from vctrl to the ring's frequency as one pole, the ring stopped as its load"
    echo "vcobias.pole_hz $pole_hz"
} > plant_noise.txt

# SUMMARY
# Estimates from simulated sensitivities and device noise, not from noisy runs.
ring_l=$(figure l_dbc_hz phase-noise "$a2_ring" "$a3_ring" --offset 1e6)
bias_l=$(figure l_dbc_hz phase-noise "$a2_bias" "$a3_bias" --offset 1e6)
printf "noise estimate at %.1f MHz from the impulse sensitivity and .noise (no noisy run):\n" "$(calc "$f0/1e6")"
printf "  impulse sensitivity: Gamma_rms %.3f, Gamma_dc %.3f, q_max %.1f fC\n" "$gamma_rms" "$gamma_dc" \
    "$(calc "$q_max*1e15")"
printf "  frequency per volt: %.3g Hz/V on vbn, %.3g Hz/V on vbp\n" "$sense_n" "$sense_p"
printf "  free-running L(1 MHz): ring %.1f dBc/Hz, bias %.1f dBc/Hz\n" "$ring_l" "$bias_l"
awk '$1 == "devices" { n = $2 } $1 == "white_share_pct" { white = $2 } $1 == "flicker_share_pct" { flicker = $2 }
    END {
        printf "  bias by device: %d devices named, together", n
        if (white != "") printf " %.1f%% of the white term", white
        if (flicker != "") printf "%s %.1f%% of the flicker term", (white != "" ? " and" : ""), flicker
        printf "\n" }' bias_split.txt
printf "  vcobias to the ring: one pole at %.1f MHz, within %.2f degrees of the phase from 0.1 to 10 MHz\n" \
    "$(calc "$pole_hz/1e6")" "$pole_worst_deg"
gain_figures
echo "  noise runs: settled $(cpu_seconds settled) + $(cpu_seconds step_n) + $(cpu_seconds step_p) s, kicks $(cpu_seconds plus) + $(cpu_seconds minus) s, held stage $(cpu_seconds stage) s, sources $(cpu_seconds sources) s, vcobias pole $(cpu_seconds bias_pole) s of CPU"
