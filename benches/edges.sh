#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init edges

charge=1e-16            # 0.1 fC, a few % of the swing charge of the smallest nodes
kicks=6                 # a node
amplitude=$(calc "$charge/15e-12")
level=$(calc "$vdd/2")
ring_period=$(calc "1/600e6")
reference_period=20e-9
declare -A rate=([refbuf]=50e6 [launch]=50e6 [divider]=50e6 [outbuf]=600e6)  # edges a second
: > none.sp
: > cpu.txt

# append_control DECK LINE... ends DECK with a control section of the lines given.
append_control() {
    local deck=$1
    shift
    {
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        printf '%s\n' "$@"
        echo "quit 0"
        echo ".endc"
        echo ".end"
    } >> "$deck"
}

# minus_of NODE names the node of the minus copy.
minus_of() {
    sed -e 's/^xplus\./xminus./' -e 's/_plus$/_minus/' <<< "$1"
}

# edge_noise BLOCK DECK INPUT OUTPUT PERIOD EDGE RATE NODE... measures the edge of OUTPUT that
# follows a rising INPUT, at its EDGE-th rising crossing with edges every PERIOD. The kicks go
# into the NODEs of the copy xplus, and the edge time's noise is written to BLOCK.txt as seen
# at RATE edges a second.
edge_noise() {
    local block=$1 deck=$2 input=$3 output=$4 period=$5 edge=$6 edge_rate=$7
    shift 7
    local nodes=("$@") fields held=() saved=() node t_out t_in from stop count
    fields=("PERIOD=$ring_period" "WIDTH=$(calc "$ring_period/2 - 0.4e-9")")

    # NODES OF THE PLUS COPY
    # Every node of xplus and every net of its own is held in the noise runs, so the devices of
    # xplus see the state of the cycle.
    write_deck "$root/benches/edges/$deck.sp" "${block}_nodes.sp" "${fields[@]}" "PARTS=none.sp"
    append_control "${block}_nodes.sp" "op" "wrdata ${block}_nodes.txt allv"
    run_spice "${block}_nodes" "${block}_nodes.txt"
    mapfile -t held < <(head -1 "${block}_nodes.txt" | tr -s ' \t' '\n' |
        awk '!/#/ && (/^xplus\./ || /_plus$/)')
    # A lookup table, since grep -q stops reading at its first match, which can kill the printf
    # that feeds it, and pipefail then reports the node missing.
    local -A is_held=()
    for node in "${held[@]}"; do
        is_held[$node]=1
    done
    for node in "${nodes[@]}" "$output"; do
        [[ -n ${is_held[$node]:-} ]] || fail "$block: no node $node in the plus copy"
    done
    [[ -n ${is_held[$input]:-} ]] || saved+=("v($input)")
    for node in "${held[@]}"; do
        saved+=("v($node)")
    done

    # SETTLED RUN
    # One run without kicks places the window, from one input-to-output delay ahead of the
    # input's crossing up to the output's, and holds every node's waveform through it.
    stop=$(calc "($edge + 0.5) * $period + 4e-9")
    write_deck "$root/benches/edges/$deck.sp" "${block}_settled.sp" "${fields[@]}" "PARTS=none.sp"
    append_control "${block}_settled.sp" "tran 20p $stop 0 20p" "wrdata ${block}_settled.txt ${saved[*]}"
    run_spice "${block}_settled" "${block}_settled.txt"
    t_out=$("$rtmeas" edges "${block}_settled.txt" "v($output)" --level "$level" |
        awk -v n="$edge" 'NR == n { print $2 }')
    [[ -n $t_out ]] || fail "$block: the settled run has no rising edge $edge of $output"
    t_in=$("$rtmeas" edges "${block}_settled.txt" "v($input)" --to "$t_out" --level "$level" |
        awk 'END { print $2 }')
    [[ -n $t_in ]] || fail "$block: no rising edge of $input before $t_out"
    from=$(calc "2 * $t_in - $t_out")

    # KICK RUN
    # Kick k goes into its node in cycle k + 1 after the settled one, each in both copies.
    local names=() index
    for node in "${nodes[@]}"; do
        names+=("v($node)")
    done
    "$rtmeas" edge-kicks "${block}_settled.txt" "${names[@]}" --from "$from" --to "$t_out" --count "$kicks" \
        --edge "$t_out" --period "$period" > "${block}_kicks.txt" || fail "$block: the kicks could not be placed"
    count=$(( ${#nodes[@]} * kicks ))
    for index in "${!nodes[@]}"; do
        echo "ikick_plus_$index 0 ${nodes[index]} pwl(0 0$(kick_pwl "$amplitude" "${block}_kicks.txt" 5 "$index"))"
        echo "ikick_minus_$index 0 $(minus_of "${nodes[index]}") pwl(0 0$(kick_pwl "-$amplitude" "${block}_kicks.txt" 5 "$index"))"
    done > "${block}_kick_sources.sp"
    stop=$(calc "$t_out + ($count + 0.25) * $period")
    write_deck "$root/benches/edges/$deck.sp" "${block}_kick.sp" "${fields[@]}" "PARTS=${block}_kick_sources.sp"
    append_control "${block}_kick.sp" "tran 20p $stop 0 $(calc "$period/10")" \
        "wrdata ${block}_kick.txt v($output) v($(minus_of "$output"))"
    run_spice "${block}_kick" "${block}_kick.txt"
    "$rtmeas" edge-shifts "${block}_kicks.txt" "${block}_kick.txt" "v($output)" "v($(minus_of "$output"))" \
        --charge "$charge" --level "$level" > "${block}_shifts.txt" || fail "$block: the kicked edges could not be read"

    # HELD POINTS
    # At each kick the plus copy is held at the settled run's voltages, and the noise current
    # into the kicked node's hold is taken device by device.
    {
        for index in "${!held[@]}"; do
            echo "vhold_$index ${held[index]} 0 0 ac 1"
            echo "hsense_$index sense_$index 0 vhold_$index 1"
        done
    } > "${block}_holds.sp"
    write_deck "$root/benches/edges/$deck.sp" "${block}_held.sp" "${fields[@]}" "PARTS=${block}_holds.sp"
    local control=()
    mapfile -t control < <(awk -v nodes="${nodes[*]}" -v held="${held[*]}" '
        BEGIN {
            split(nodes, node, " ")
            for (i = split(held, list, " "); i > 0; i--) hold["v(" list[i] ")"] = i - 1
        }
        NR == 1 { for (c = 1; c <= NF; c++) name[c] = $c; next }
        {
            for (c = 7; c <= NF; c++) if (name[c] in hold) printf "alter vhold_%d dc = %s\n", hold[name[c]], $c
            k = hold["v(" node[$2 + 1] ")"]
            printf "noise v(sense_%d) vhold_%d dec 2 1k 100meg 1\n", k, k
            print "setplot previous"
            printf "wrdata %s_held%d.txt all\n", block, $1
            print "destroy all"
        }' block="$block" "${block}_kicks.txt")
    append_control "${block}_held.sp" "${control[@]}"
    run_spice "${block}_held"
    : > "${block}_devices.txt"
    for (( k = 0; k < count; k++ )); do
        [[ -s ${block}_held$k.txt ]] || fail "$block: the held run wrote no ${block}_held$k.txt"
        "$rtmeas" device-noise "${block}_held$k.txt" --kick "$k" --cap 0 --keep n.xplus. --lo 1e3 --hi 1e8 \
            >> "${block}_devices.txt" || fail "$block: the device noise of kick $k could not be fitted"
        rm -f "${block}_held$k.txt"
    done
    "$rtmeas" edge-noise "${block}_shifts.txt" "${block}_devices.txt" --rate "$edge_rate" > "$block.txt" ||
        fail "$block: the edge noise could not be summed"
    echo "$block $(cpu_seconds "${block}_settled") $(cpu_seconds "${block}_kick") $(cpu_seconds "${block}_held")" \
        >> cpu.txt
}

# LAUNCH PATH
# The launch deck copies pfd's reference launch flip-flop, its clearing inverter and delay cell
# in the same cells, so it fails when they change.
launch_path=$(awk 'tolower($1) == ".subckt" { inside = (tolower($2) == "pfd"); next }
    inside && tolower($1) ~ /^x(fr|rci|rcd)$/ { sub(/[ \t]*\$.*/, ""); print tolower($0) }' "$SIGNOFF_NETLIST")
[[ $launch_path == "xfr ck_ref ck_ref_n ref_clk vdd ref_clear vdd vss sg13g2_dfrbp_1
xrci ref_clear_n ck_ref vdd vss sg13g2_inv_1
xrcd ref_clear ref_clear_n vdd vss sg13g2_dlygate4sd1_1" ]] ||
    fail "pfd's launch path is not the one benches/edges/launch.sp copies: $launch_path"

# BLOCKS
# The reference and feedback paths carry one edge a reference period, the output one a ring
# period. The detector's feedback launch flip-flop is a copy of the reference's, so one is run.
# The divider's runs take as long as the other three blocks', so it runs beside them.
(
    edge_noise divider divider tap_plus fb_clk_plus "$(calc "6 * $ring_period")" 3 "${rate[divider]}" \
        xplus.clk_n xplus.clock xplus.match xplus.pulse_n xplus.t0 fb_clk_plus
) > divider.out 2> divider.err &
divider_run=$!
(
    edge_noise refbuf refbuf ref_in_plus ref_clk_plus "$reference_period" 3 "${rate[refbuf]}" \
        xplus.pmid xplus.nmid xplus.sch xplus.first xplus.second ref_clk_plus
    edge_noise launch launch ref_clk_plus ck_ref_plus "$reference_period" 3 "${rate[launch]}" \
        xplus.clkneg xplus.clkpos xplus.net4 xplus.net5 xplus.net1 ck_ref_plus
    edge_noise outbuf outbuf tap_plus clk_out_plus "$ring_period" 6 "${rate[outbuf]}" \
        xplus.tap_n xplus.tap_p xplus.xgate.net5 xplus.xgate.net3 xplus.gated xplus.gated_n clk_out_plus
) > paths.out 2> paths.err &
paths_run=$!
wait "$divider_run" || fail "the divider's runs failed: $(cat divider.err)"
wait "$paths_run" || fail "the reference, launch or outbuf runs failed: $(cat paths.err)"

# PLANT KEYS
{
    echo "# edge time noise from kicks of $(calc "$charge*1e15") fC and held .noise, $kicks kicks a node"
    for block in refbuf launch divider outbuf; do
        echo "noise.$block.white_s2hz $(awk '$1 == "white_s2hz" { print $2 }' "$block.txt")"
        echo "noise.$block.flicker_s2 $(awk '$1 == "flicker_s2" { print $2 }' "$block.txt")"
    done
} > plant_edges.txt
awk '!/^#/ && !(NF == 2 && $2 + 0 == $2) { exit 1 }' plant_edges.txt ||
    fail "an edge noise figure is missing from plant_edges.txt"

# SUMMARY
# The white part as rms an edge, and the flicker part as rms over 10 kHz to 25 MHz.
echo "edge noise estimate from kicks and held .noise (no noisy run):"
for block in refbuf launch divider outbuf; do
    awk -v b="$block" -v r="${rate[$block]}" '$1 == "white_s2hz" { w = $2 } $1 == "flicker_s2" { f = $2 }
        END { printf "  %s: white %.2f fs an edge, flicker %.2f fs from 10 kHz to 25 MHz\n", b,
              1e15 * sqrt(w * r / 2), 1e15 * sqrt(f * log(25e6 / 10e3)) }' "$block.txt"
done
awk '{ printf "  %s runs: settled %.1f s, kicks %.1f s, held %.1f s of CPU\n", $1, $2, $3, $4 }' cpu.txt
