#!/bin/bash
set -euo pipefail

root=$PWD
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
templates=$root/benches/loop
top=$root/circuits/rintile_analog.sp
# The netlist holds only the kit cells of our blocks, and the clock-root load is a kit cell too.
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
rtmeas=${RTMEAS:-$root/build/bin/rtmeas}

# Detector inputs as named inside pfd.sp
ref_node=xtop.xpfd.ck_ref
fb_node=xtop.xpfd.ck_fb

target_hz=600e6
reference_period=20e-9
lock_stop=2.5e-6
max_step=33p

fail() {
    echo "loop: $*" >&2
    exit 1
}

mkdir -p "$dir"
cd "$dir"
[[ -x $rtmeas ]] || fail "$rtmeas is missing (make meas)"
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$top" "$cells"; do
    [[ -r $file ]] || fail "$file is missing"
done
level=$(awk -v v="$vdd" 'BEGIN { print v/2 }')

# KIT MODELS AND ONE THREAD
if [[ ! -f .spiceinit ]]; then
    osdi=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/osdi
    {
        echo "set num_threads=1"
        echo "set ng_nomodcheck"
        for model in mosvar psp103 psp103_nqs r3_cmc; do
            echo "osdi $osdi/$model.osdi"
        done
    } > .spiceinit
fi

# DECKS AND RUNS
# write_deck TEMPLATE DECK KEY=VALUE ... fills @KEY@ fields.
write_deck() {
    local template=$1 deck=$2 pair
    shift 2
    local script=(-e "s|@HEADER@|$SIGNOFF_HEADER|g" -e "s|@NETLIST@|$SIGNOFF_NETLIST|g" -e "s|@TOP@|$top|g"
        -e "s|@CELLS@|$cells|g")
    for pair in "$@"; do
        script+=(-e "s|@${pair%%=*}@|${pair#*=}|g")
    done
    sed "${script[@]}" "$template" > "$deck"
    if grep -q '@[A-Z0-9]*@' "$deck"; then
        fail "$deck has unfilled fields"
    fi
}

# run_spice NAME runs NAME.sp, keeps NAME.log and the CPU seconds in NAME.cpu.
run_spice() {
    local name=$1 status=0
    rm -f "$name.txt"
    TIMEFORMAT='%U %S'
    { time ngspice -b "$name.sp" > "$name.log" 2>&1 || status=$?; } 2> "$name.cpu"
    [[ $status -eq 0 ]] || fail "ngspice ended with status $status on $name.sp (see $dir/$name.log)"
    if grep -qiE '^error|timestep too small|simulation interrupted|aborted' "$name.log"; then
        fail "ngspice reported an error on $name.sp (see $dir/$name.log)"
    fi
    [[ -s $name.txt ]] || fail "$name.sp wrote no waveform"
}

# figure FIGURE ARGS... runs rtmeas and prints the value of FIGURE.
figure() {
    local name=$1 output value
    shift
    output=$("$rtmeas" "$@") || fail "rtmeas $* failed"
    value=$(awk -v n="$name" '$1 == n { print $2 }' <<< "$output")
    [[ -n $value ]] || fail "rtmeas $* printed no $name"
    echo "$value"
}

# pwl_steps START HOLD V0 V1 ... gives a PWL that holds value k from START + k*HOLD to START + (k + 1)*HOLD,
# with 100 ps edges. V0 also holds before START.
pwl_steps() {
    awk -v start="$1" -v hold="$2" 'BEGIN {
        n = ARGC - 1; printf "pwl(0 %s", ARGV[3]; t = start + hold
        for (i = 4; i <= n; i++) { printf " %.4g %s %.4g %s", t, ARGV[i-1], t + 100e-12, ARGV[i]; t += hold }
        printf ")"; ARGC = 1 }' "$@"
}

# BAND NEAREST 600 MHZ AT VMID
# Every code is held for 30 ns, and the last 15 ns of each are measured. A step across
# several bits upsets vbp and vbn for about 15 ns.
band_start=30e-9
band_hold=30e-9
tune_hold=40e-9
bits=()
for bit in 0 1 2 3; do
    volts=()
    for code in $(seq 0 15); do
        volts+=("$(awk -v b=$(( (code >> bit) & 1 )) -v v="$vdd" 'BEGIN { print b*v }')")
    done
    bits+=("$(pwl_steps $band_start $band_hold "${volts[@]}")")
done
band_stop=$(awk -v s=$band_start -v h=$band_hold 'BEGIN { print s + 16*h }')
write_deck "$templates/oscillator.sp" bands.sp \
    "BAND0=${bits[0]}" "BAND1=${bits[1]}" "BAND2=${bits[2]}" "BAND3=${bits[3]}" \
    "VCTRL=bvctrl vctrl 0 v = v(xtop.vmid)" "STOP=$band_stop" "MAXSTEP=$max_step" "WAVE=bands.txt"
run_spice bands

best_band=-1
best_distance=1e99
: > bands.csv
for code in $(seq 0 15); do
    from=$(awk -v s=$band_start -v h=$band_hold -v c="$code" 'BEGIN { print s + c*h + 15e-9 }')
    to=$(awk -v s=$band_start -v h=$band_hold -v c="$code" 'BEGIN { print s + (c + 1)*h }')
    hz=$(figure frequency_hz freq bands.txt "v(clk_out)" --from "$from" --to "$to" --level "$level")
    echo "$code,$hz" >> bands.csv
    if awk -v f="$hz" -v t=$target_hz -v d="$best_distance" 'BEGIN { exit !((f - t)^2 < d) }'; then
        best_band=$code
        best_distance=$(awk -v f="$hz" -v t=$target_hz 'BEGIN { printf "%.6e", (f - t)^2 }')
    fi
done
[[ $best_band -ge 0 ]] || fail "no band was measured"

# VCTRL FOR 600 MHZ
# The period is a straight line in vctrl within a band, so three points fix it.
band_levels=()
for bit in 0 1 2 3; do
    band_levels+=("$(awk -v b=$(( (best_band >> bit) & 1 )) -v v="$vdd" 'BEGIN { print b*v }')")
done
tune_points=(0.45 0.60 0.75)
write_deck "$templates/oscillator.sp" tune.sp \
    "BAND0=${band_levels[0]}" "BAND1=${band_levels[1]}" "BAND2=${band_levels[2]}" "BAND3=${band_levels[3]}" \
    "VCTRL=vvctrl vctrl 0 $(pwl_steps $band_start $tune_hold "${tune_points[@]}")" \
    "STOP=$(awk -v s=$band_start -v h=$tune_hold 'BEGIN { print s + 3*h }')" "MAXSTEP=$max_step" "WAVE=tune.txt"
run_spice tune

echo "vctrl_v period_s" > tune_fit.txt
for index in 0 1 2; do
    from=$(awk -v s=$band_start -v h=$tune_hold -v c=$index 'BEGIN { print s + c*h + 15e-9 }')
    to=$(awk -v s=$band_start -v h=$tune_hold -v c=$index 'BEGIN { print s + (c + 1)*h }')
    period=$(figure period_s freq tune.txt "v(clk_out)" --from "$from" --to "$to" --level "$level")
    echo "${tune_points[$index]} $period" >> tune_fit.txt
done
slope=$(figure slope linearity tune_fit.txt vctrl_v period_s)
intercept=$(figure intercept linearity tune_fit.txt vctrl_v period_s)
preset_vctrl=$(awk -v a="$intercept" -v b="$slope" -v t=$target_hz 'BEGIN { printf "%.4f", (1/t - a)/b }')
awk -v v="$preset_vctrl" 'BEGIN { exit !(v > 0.2 && v < 1.0) }' ||
    fail "band $best_band needs vctrl = $preset_vctrl V for 600 MHz"

# CLOSED LOOP
window=$(awk -v s=$lock_stop -v p=$reference_period 'BEGIN { print s - 20*p }')
write_deck "$templates/lock.sp" lock.sp \
    "BAND0=${band_levels[0]}" "BAND1=${band_levels[1]}" "BAND2=${band_levels[2]}" "BAND3=${band_levels[3]}" \
    "VCTRL=$preset_vctrl" "STOP=$lock_stop" "MAXSTEP=$max_step" "WINDOW=$window" \
    "REF=$ref_node" "FB=$fb_node" "WAVE=lock.txt"
run_spice lock
cpu=$(awk '{ printf "%.1f", $1 + $2 }' lock.cpu)

last=$(awk 'END { print $1 }' lock.txt)
awk -v t="$last" -v s=$lock_stop 'BEGIN { exit !(t >= 0.999*s) }' || fail "the loop run stopped at $last s"
first_vctrl=$(awk 'NR == 2 { print $5 }' lock.txt)
awk -v a="$first_vctrl" -v b="$preset_vctrl" 'BEGIN { exit !((a - b)^2 < 1e-4) }' ||
    fail "vctrl started at $first_vctrl V, not at the preset $preset_vctrl V"

# LOCK FIGURES
phase=$("$rtmeas" phase lock.txt "v($ref_node)" "v($fb_node)" --from "$window" --to "$lock_stop" --level "$level") ||
    fail "rtmeas phase failed on the lock window"
worst=$(awk '$1 == "worst_ps" { print $2 }' <<< "$phase")
edges=$(awk '$1 == "edges" { print $2 }' <<< "$phase")
[[ -n $worst && $edges -eq 20 ]] || fail "the lock window holds $edges reference edges, not 20"
lock_error=$(awk -v w="$worst" 'BEGIN { printf "%.1f", (w < 0 ? -w : w) }')

hz=$(figure frequency_hz freq lock.txt "v(clk_out)" --from "$window" --to "$lock_stop" --level "$level")
freq_error=$(awk -v f="$hz" -v t=$target_hz 'BEGIN { e = 100*(f/t - 1); printf "%.4f", (e < 0 ? -e : e) }')

current=$(awk '$1 == "supply_current" && $2 == "=" { print $3 }' lock.log)
[[ -n $current ]] || fail "the supply current was not measured"
power=$(awk -v i="$current" -v v="$vdd" 'BEGIN { printf "%.3f", -i*v*1e3 }')

# LOCK TRANSIENT
# One row for every reference edge after the pump closes.
echo "time_us,vctrl_v,phase_error_ps" > lock.csv
"$rtmeas" edges lock.txt "v($ref_node)" --from 24e-9 --to "$lock_stop" --level "$level" > lock_edges.txt ||
    fail "rtmeas edges failed on the reference"
while read -r _ edge; do
    error=$(figure worst_ps phase lock.txt "v($ref_node)" "v($fb_node)" \
        --from "$(awk -v t="$edge" 'BEGIN { print t - 1e-9 }')" --to "$(awk -v t="$edge" 'BEGIN { print t + 1e-9 }')" \
        --level "$level")
    awk -v t="$edge" -v e="$error" 'NR > 1 && $1 <= t { v = $5 } END { printf "%.4f,%.5f,%.1f\n", t*1e6, v, e }' \
        lock.txt >> lock.csv
done < lock_edges.txt
start_error=$(awk -F, 'NR == 2 { print $3 }' lock.csv)
awk -v e="$start_error" 'BEGIN { exit !(e*e >= 2000*2000) }' ||
    fail "the first compared edges are only $start_error ps apart, not 2 ns"

echo "preset_band = $best_band"
echo "preset_vctrl_v = $preset_vctrl"
echo "lock_error_ps = $lock_error"
echo "freq_error_pct = $freq_error"
echo "power_mw = $power"
echo "cpu_s = $cpu"
