# Sourced by the bench scripts: bench_init NAME sets root, dir, vdd and rtmeas, moves to
# $SIGNOFF_DIR and writes the kit-model .spiceinit there.

bench_init() {
    bench_name=$1
    root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
    dir=${SIGNOFF_DIR:?}
    vdd=${SIGNOFF_VDD:?}
    rtmeas=${RTMEAS:-$root/build/bin/rtmeas}
    kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
    cells=$kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    : "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
    mkdir -p "$dir"
    cd "$dir"
    [[ -r $SIGNOFF_HEADER && -r $SIGNOFF_NETLIST ]] || fail "header or netlist missing"
    [[ -x $rtmeas ]] || fail "$rtmeas is missing (make meas)"
    spice_init .
}

# CENTRAL 80% OF THE CONTROL RANGE
# The central 80% of the control range (0.4025 to 0.7775 V, the span of the model's period
# lines), the span that vcobias's stack holds with every device saturated at ss_hot, its middle
# and its seven equal steps.
vctrl_low=0.44
vctrl_high=0.74
vctrl_mid=0.59
vctrl_steps=(0.44 0.49 0.54 0.59 0.64 0.69 0.74)
# 20 mV inside the ends, where the pump's line and the band law are read
vctrl_inner_low=0.46
vctrl_inner_high=0.72

# RING LEGS
# Half-unit legs a stage that no band bit switches, so band b runs on fixed_legs + b.
fixed_legs=7

# corner_speed TEMP prints the ring's speed at this corner's process and supply and at TEMP,
# relative to tt, 27 C and 1.2 V. It sizes holds and time steps only.
corner_speed() {
    awk -v p="${SIGNOFF_PROCESS:-tt}" -v t="$1" -v v="$vdd" 'BEGIN {
        s = (p == "ss") ? 0.8 : (p == "ff") ? 1.2 : 1
        printf "%.4f", s * (1 - 0.0025 * (t - 27)) * (1 + 1.2 * (v - 1.2)) }'
}

# reference_pwl phase|frequency AT STEP STOP prints a reference source with rising edges at 10 ns
# and every 20 ns up to STOP. After AT, the edges come STEP seconds late (phase) or the period is
# 20 ns / (1 + STEP) (frequency).
reference_pwl() {
    awk -v kind="$1" -v at="$2" -v step="$3" -v stop="$4" -v v="$vdd" 'BEGIN {
        t = 10e-9; period = 20e-9; printf "pwl(0 0"
        while (t < stop) {
            printf " %.6g 0 %.6g %s %.6g %s %.6g 0", t, t + 0.5e-9, v, t + period / 2, v, t + period / 2 + 0.5e-9
            next_t = t + period
            if (t < at && next_t >= at) {
                if (kind == "phase") next_t += step
                if (kind == "frequency") { period = 20e-9 / (1 + step); next_t = t + period }
            }
            t = next_t
        }
        printf ")" }'
}

# HELD CODES
# code_plan NAME PERIOD_FUNCTION VCTRL CODE... writes NAME.plan, a 'code start hold settle' row (ns)
# for each code in turn from 2 ns. vbp and vbn recover from a code change with a time constant of
# about 5 ns, from an upset that grows with the leg group switched, so the settling time grows with
# the highest bit that changes. Each code is then held for five periods of the estimate
# PERIOD_FUNCTION CODE VCTRL, and for at least 5 ns.
code_plan() {
    local name=$1 period_function=$2 vctrl=$3 code previous=-1 changed bit t=2 hold settle
    shift 3
    : > "$name.plan"
    for code in "$@"; do
        settle=25
        if (( previous >= 0 )); then
            changed=$(( code ^ previous ))
            for ((bit = 4; bit > 0 && !((changed >> bit) & 1); bit--)); do :; done
            settle=$(( 5 + 4 * bit ))
        fi
        hold=$(awk -v s="$settle" -v p="$("$period_function" "$code" "$vctrl")" 'BEGIN {
            h = 5 * p; if (h < 5) h = 5; printf "%.3f", s + h }')
        echo "$code $t $hold $settle" >> "$name.plan"
        t=$(calc "$t + $hold")
        previous=$code
    done
}

# plan_fields NAME prints the five band-bit fields of a deck that steps through NAME.plan, a line each.
plan_fields() {
    local bit
    for bit in 0 1 2 3 4; do
        echo "BAND$bit=$(awk -v bit=$bit -v v="$vdd" '
            { level = (int($1 / 2^bit) % 2) ? v : 0 }
            NR == 1 { printf "pwl(0 %.4g", level }
            NR > 1 { printf " %.4fn %.4g %.4fn %.4g", $2, previous, $2 + 0.1, level }
            { previous = level }
            END { printf ")" }' "$1.plan")"
    done
}

# plan_stop NAME prints the end of NAME.plan's last hold in ns.
plan_stop() {
    awk 'END { printf "%.3f", $2 + $3 }' "$1.plan"
}

# plan_periods NAME SIGNAL VCTRL prints 'code vctrl period' for every hold of NAME.plan, read on
# SIGNAL of NAME.txt after the hold's settling time. A hold with fewer than three cycles fails.
plan_periods() {
    local name=$1 signal=$2 vctrl=$3 code start hold settle out
    while read -r code start hold settle; do
        out=$("$rtmeas" freq "$name.txt" "$signal" --from "$(calc "($start + $settle) * 1e-9")" \
            --to "$(calc "($start + $hold) * 1e-9")" --level "$(calc "$vdd / 2")") ||
            fail "$name: band $code at $vctrl V: no frequency"
        awk -v c="$code" -v v="$vctrl" '$1 == "period_s" { p = $2 } $1 == "cycles" { n = $2 }
            END { if (n < 3) exit 1; printf "%d %s %.6e\n", c, v, p }' <<< "$out" ||
            fail "$name: band $code at $vctrl V: fewer than 3 cycles"
    done < "$name.plan"
}

fail() {
    echo "${bench_name:-bench}: $*" >&2
    exit 1
}

# KIT MODELS AND ONE THREAD
# spice_init FOLDER writes the .spiceinit that ngspice reads beside a deck run by hand.
spice_init() {
    local folder=$1 model
    [[ -f $folder/.spiceinit ]] && return 0
    {
        echo "set num_threads=1"
        echo "set ng_nomodcheck"
        for model in mosvar psp103 psp103_nqs r3_cmc; do
            echo "osdi $kit/libs.tech/ngspice/osdi/$model.osdi"
        done
    } > "$folder/.spiceinit"
}

calc() {
    awk "BEGIN { printf \"%.9g\", $1 }"
}

# vctrl_tag VOLTS names a control voltage in figure names, 0.46 V as 046
vctrl_tag() {
    awk -v v="$1" 'BEGIN { printf "%03d", 100 * v + 0.5 }'
}

# DECKS
# write_deck TEMPLATE DECK KEY=VALUE ... fills the @KEY@ fields of a template. HEADER, NETLIST,
# CELLS and ROOT are always filled.
write_deck() {
    local template=$1 deck=$2 pair
    shift 2
    local script=(-e "s|@HEADER@|$SIGNOFF_HEADER|g" -e "s|@NETLIST@|$SIGNOFF_NETLIST|g"
        -e "s|@CELLS@|$cells|g" -e "s|@ROOT@|$root|g")
    for pair in "$@"; do
        script+=(-e "s|@${pair%%=*}@|${pair#*=}|g")
    done
    sed "${script[@]}" "$template" > "$deck"
    if grep -q '@[A-Z0-9_]*@' "$deck"; then
        fail "$deck has unfilled fields"
    fi
}

# pwl_steps START HOLD V0 V1 ... gives a PWL that holds value k from START + k*HOLD to
# START + (k + 1)*HOLD, with 100 ps edges. V0 also holds before START.
pwl_steps() {
    awk -v start="$1" -v hold="$2" 'BEGIN {
        n = ARGC - 1; printf "pwl(0 %s", ARGV[3]; t = start + hold
        for (i = 4; i <= n; i++) { printf " %.4g %s %.4g %s", t, ARGV[i-1], t + 100e-12, ARGV[i]; t += hold }
        printf ")"; ARGC = 1 }' "$@"
}

# kick_pwl AMPLITUDE FILE COLUMN [NODE] gives the PWL points of 15 ps kicks of AMPLITUDE, one at
# the time in COLUMN of each row of FILE after its header, or of each row whose second column is
# NODE, all on one line.
kick_pwl() {
    awk -v a="$1" -v c="$3" -v n="${4:-}" 'NR > 1 && (n == "" || $2 == n) {
        t = $c
        printf " %.6e 0 %.6e %s %.6e %s %.6e 0", t - 10e-12, t - 5e-12, a, t + 5e-12, a, t + 10e-12 }
        END { print "" }' "$2"
}

# RUNS
# run_spice NAME [WAVE] runs NAME.sp in the current folder, keeps NAME.log and the CPU seconds
# in NAME.cpu, and fails on an ngspice error or when WAVE was not written.
run_spice() {
    local name=$1 wave=${2:-} status=0
    [[ -z $wave ]] || rm -f "$wave"
    TIMEFORMAT='%U %S'
    { time ngspice -b "$name.sp" > "$name.log" 2>&1 || status=$?; } 2> "$name.cpu"
    [[ $status -eq 0 ]] || fail "ngspice ended with status $status on $name.sp (see $PWD/$name.log)"
    if grep -qiE '^error|timestep too small|simulation interrupted|aborted' "$name.log"; then
        fail "ngspice reported an error on $name.sp (see $PWD/$name.log)"
    fi
    [[ -z $wave || -s $wave ]] || fail "$name.sp wrote no $wave"
}

# run_side_by_side JOBS NAME ... runs the decks NAME.sp with at most JOBS at once, and fails
# once all have ended if any of them failed.
run_side_by_side() {
    local jobs=$1 name status=0 running=0
    shift
    for name in "$@"; do
        if (( running >= jobs )); then
            wait -n || status=1
            running=$((running - 1))
        fi
        ( run_spice "$name" ) &
        running=$((running + 1))
    done
    while (( running > 0 )); do
        wait -n || status=1
        running=$((running - 1))
    done
    [[ $status -eq 0 ]] || fail "an ngspice run failed among: $*"
}

cpu_seconds() {
    awk '{ printf "%.1f", $1 + $2 }' "$1.cpu"
}

# BAND LAW SHAPE
# shape_ns BAND PERIOD_NS CODE scales a period measured on CODE to BAND by the typical band law's
# shape, and nearest_band HZ PERIOD_NS CODE prints the band whose scaled period lies nearest HZ.
shape_ns() {
    awk -v b="$1" -v p="$2" -v c="$3" -v n="$fixed_legs" 'BEGIN {
        printf "%.4f", p * (29.8 / (n + b) + 0.2) / (29.8 / (n + c) + 0.2) }'
}

nearest_band() {
    local code
    for ((code = 0; code < 32; code++)); do
        echo "$code $(shape_ns "$code" "$2" "$3")"
    done | awk -v t="$(calc "1e9 / $1")" '
        { d = $2 - t; if (d < 0) d = -d } NR == 1 || d < best { best = d; band = $1 } END { print band }'
}

# FIGURES
# figure FIGURE ARGS... runs rtmeas and prints the value of FIGURE.
figure() {
    local name=$1 output value
    shift
    output=$("$rtmeas" "$@") || fail "rtmeas $* failed"
    value=$(awk -v n="$name" '$1 == n { print $2 }' <<< "$output")
    [[ -n $value ]] || fail "rtmeas $* printed no $name"
    echo "$value"
}

# measured NAME LOG prints the value of a .meas or print line 'NAME = VALUE' in LOG, and fails
# when the measure did not run.
measured() {
    local value
    value=$(awk -v n="$1" 'tolower($1) == tolower(n) && $2 == "=" { v = $3 } END { print v }' "$2")
    [[ -n $value ]] || fail "$1 was not measured (see $PWD/$2)"
    echo "$value"
}
