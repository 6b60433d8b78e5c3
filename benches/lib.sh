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

# CONTROL RANGE
# The central 80% of vctrl's range, the span that vcobias's stack holds with every device
# saturated at ss_hot, its middle and its seven equal steps.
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
