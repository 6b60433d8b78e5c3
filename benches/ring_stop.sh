#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
bench_init ring_stop
grep -qi '^\.subckt biasref ' "$SIGNOFF_NETLIST" || fail "the netlist holds no biasref for vmid"
(( ${#vctrl_steps[@]} >= 3 )) || fail "the central 80% of the control range has fewer than three steps"

# a piecewise-linear logic level: pwl_logic INITIAL "t1 t2 ..." toggles at each time (ns)
pwl_logic() {
    local level=$1 times=$2 t text
    text="0 $(calc "$level * $vdd")"
    for t in $times; do
        text="$text ${t}n $(calc "$level * $vdd") $(calc "$t + 0.1")n $(calc "(1 - $level) * $vdd")"
        level=$((1 - level))
    done
    echo "$text"
}

# a reference clock through 1 kohm with 0.5 ns edges, rising at each time (ns), 10 ns high
pwl_reference() {
    local text="0 0" t
    for t in $1; do
        text="$text ${t}n 0 $(calc "$t + 0.5")n $vdd $(calc "$t + 10")n $vdd $(calc "$t + 10.5")n 0"
    done
    echo "$text"
}

# deck NAME BAND_PWL VCTRL_PWL REFERENCE_TIMES ENABLE_TIMES STEP_NS STOP_NS
# BAND_PWL holds five pwl bodies, one for each band bit, separated by '|'.
deck() {
    local name=$1 band=$2 vctrl=$3 reference=$4 enable=$5 step=$6 stop=$7
    local bits
    IFS='|' read -r -a bits <<< "$band"
    cat > "$name.sp" <<EOF
ring stop testbench
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $cells

vsupply vdd 0 $vdd
vdrive vdrive 0 $vdd
vctrl vctrl 0 pwl($vctrl)
.include $root/benches/vco/bias_biasref.sp

* CONTROLS
* Band bits through 1 kohm, ring_en and clk_en through kit inverters.
vband0 band0_in 0 pwl(${bits[0]})
vband1 band1_in 0 pwl(${bits[1]})
vband2 band2_in 0 pwl(${bits[2]})
vband3 band3_in 0 pwl(${bits[3]})
vband4 band4_in 0 pwl(${bits[4]})
rband0 band0_in band0 1k
rband1 band1_in band1 1k
rband2 band2_in band2 1k
rband3 band3_in band3 1k
rband4 band4_in band4 1k
venable enable_in 0 pwl($(pwl_logic 1 "$enable"))
xenable ring_en enable_in vdrive 0 sg13g2_inv_1
vclock_enable clock_enable_in 0 0
xclock_enable clk_en clock_enable_in vdrive 0 sg13g2_inv_1
vreference reference_in 0 pwl($(pwl_reference "$reference"))
rreference reference_in ref_clk 1k
cw_ref_clk ref_clk 0 40f

* OSCILLATOR AND OUTPUT
xvcobias vctrl vmid vbp vbn vdd 0 vcobias
xring vbp vbn band0 band1 band2 band3 band4 ring_en ref_clk tap_div tap_out vdd 0 ring
xoutbuf tap_out clk_en clk_out vdd 0 outbuf
cw_vbp vbp 0 10f
cw_vbn vbn 0 10f
cw_tap_div tap_div 0 10f
cw_tap_out tap_out 0 10f

* LOADS
* the divider's input inverter, and the tile's clock root
xdivider_input divider_input tap_div vdrive 0 sg13g2_inv_2
cw_clk_out clk_out 0 100f
xroot root clk_out vdrive 0 sg13g2_buf_16

.ic v(xring.en)=0 v(xring.held)=0
.option method=trap
.control
set num_threads=1
save v(tap_out) v(clk_out)
tran ${step}n ${stop}n 0 ${step}n
set wr_singlescale
set wr_vecnames
wrdata $name.dat v(tap_out) v(clk_out)
quit
.endc
.end
EOF
    run_spice "$name" "$name.dat"
}

# steady band bits for a code, as pwl bodies
band_code() {
    local code=$1 bit text=""
    for bit in 0 1 2 3 4; do
        if (( (code >> bit) & 1 )); then text="$text|0 $vdd"; else text="$text|0 0"; fi
    done
    echo "${text#|}"
}

# frequency in MHz of tap_out between two times (ns), empty without a whole cycle
frequency() {
    "$rtmeas" freq "$1.dat" "v(tap_out)" --from "$2n" --to "$3n" 2> /dev/null |
        awk '$1 == "frequency_hz" { f = $2 } $1 == "cycles" { c = $2 } END { if (c >= 1) printf "%.6g", f / 1e6 }'
}

# FREE-RUNNING BANDS
# Every band code for 12 ns at the middle of the control range after the ring starts at 21 ns.
codes=32
start=21
window=12
bits=""
for bit in 0 1 2 3 4; do
    level=0 times=""
    for code in $(seq 1 $((codes - 1))); do
        new=$(( (code >> bit) & 1 ))
        old=$(( ((code - 1) >> bit) & 1 ))
        (( new == old )) || times="$times $((start + code * window))"
    done
    text="0 0"
    for t in $times; do
        text="$text ${t}n $(calc "$level * $vdd") $(calc "$t + 0.1")n $(calc "(1 - $level) * $vdd")"
        level=$((1 - level))
    done
    bits="$bits|$text"
done
deck bands "${bits#|}" "0 $vctrl_mid" "1 $start" "$((start - 10))" 0.02 $((start + codes * window))
table=""
for code in $(seq 0 $((codes - 1))); do
    f=$(frequency bands $((start + code * window + 3)) $((start + (code + 1) * window))) || true
    [[ -n $f ]] && table="$table$code $f"$'\n'
done
[[ -n $table ]] || fail "the ring did not run in any band"

# BAND AND VCTRL FOR EACH TARGET
# The band nearest the target at the middle of the control range, then vctrl from a straight
# line of the period through the second, middle and second-last control steps. A target outside
# the control range moves to the next band, twice at most.
fit_low=${vctrl_steps[1]}
fit_high=${vctrl_steps[${#vctrl_steps[@]} - 2]}
fit() {
    local name=$1 code=$2 target=$3 f1 f2 f3
    f1=$(frequency "$name" 35 50)
    f2=$(frequency "$name" 55 70)
    f3=$(frequency "$name" 75 90)
    [[ -n $f1 && -n $f2 && -n $f3 ]] || fail "no frequency in band $code"
    awk -v c="$code" -v t="$target" -v f1="$f1" -v f2="$f2" -v f3="$f3" -v low="$vctrl_low" \
        -v high="$vctrl_high" -v v1="$fit_low" -v v2="$vctrl_mid" -v v3="$fit_high" 'BEGIN {
        n = 3; v[1] = v1; v[2] = v2; v[3] = v3; p[1] = 1e3 / f1; p[2] = 1e3 / f2; p[3] = 1e3 / f3
        for (i = 1; i <= n; i++) { sv += v[i]; sp += p[i]; svv += v[i] * v[i]; svp += v[i] * p[i] }
        slope = (n * svp - sv * sp) / (n * svv - sv * sv)
        offset = (sp - slope * sv) / n
        x = (1e3 / t - offset) / slope
        side = 0
        if (x < low) { x = low; side = -1 }
        if (x > high) { x = high; side = 1 }
        printf "%d %.4f %.6g %d\n", c, x, offset + slope * x, side
    }'
}

choose() {
    local target=$1 code name attempt result side steps
    code=$(awk -v t="$target" '{ d = ($2 - t) ^ 2; if (best == "" || d < best) { best = d; code = $1 } } END { print code }' <<< "$table")
    for attempt in 1 2 3; do
        name=vctrl_${target}_$code
        steps="0 $fit_low 50n $fit_low 50.2n $vctrl_mid 70n $vctrl_mid 70.2n $fit_high"
        deck "$name" "$(band_code "$code")" "$steps" "1 21" 11 "$(calc "1e3 / $target / 50")" 90
        result=$(fit "$name" "$code" "$target")
        side=$(awk '{ print $4 }' <<< "$result")
        # vctrl rises with frequency, so a target below the band's range needs a lower band
        if (( side < 0 && code > 0 )); then
            code=$((code - 1))
        elif (( side > 0 && code < codes - 1 )); then
            code=$((code + 1))
        else
            break
        fi
    done
    awk '{ print $1, $2, $3 }' <<< "$result"
}

# STOPS
# The reference edge that stops the ring comes 20 ns plus k twentieths of a ring period after
# the edge that restarted it, for k = 0 to 19, so the 20 stops fall at phases spread over one
# ring period. ring_en changes halfway between reference edges.
stops() {
    local target=$1 choice code vctrl period
    choice=$(choose "$target") || return 1
    read -r code vctrl period <<< "$choice"
    echo "$target MHz: band $code, vctrl $vctrl V, period $period ns" >> ring_stop.log
    local reference="1" enable="" restart=21 stop k first
    reference="$reference $restart"
    enable="$((restart - 10))"
    for k in $(seq 0 19); do
        stop=$(calc "$restart + 20 + $k * $period / 20")
        (( k > 0 )) || first=$stop
        reference="$reference $stop"
        enable="$enable $(calc "$stop - 10")"
        restart=$(calc "$stop + 20")
        reference="$reference $restart"
        enable="$enable $(calc "$restart - 10")"
    done
    local end
    end=$(calc "$restart + 20")
    deck "stops_$target" "$(band_code "$code")" "0 $vctrl" "$reference" "$enable" \
        "$(calc "$period / 50")" "$end"

    # every stop must show as a long low time on clk_out
    local long
    long=$("$rtmeas" edges "stops_$target.dat" "v(clk_out)" --from "${first}n" |
        awk '$1 == "edge" { if (last != "" && $2 - last > 5e-9) n++; last = $2 } END { print n + 0 }')
    (( long == 20 )) || fail "$long of 20 stops seen at $target MHz"
    "$rtmeas" pulses "stops_$target.dat" "v(clk_out)" --from "${first}n" --level "$(calc "$vdd / 2")" |
        awk '$1 == "narrowest_high_s" { h = $2 } $1 == "narrowest_low_s" { l = $2 }
             END { if (h != "" && l != "") printf "%.4g", (h < l ? h : l) * 1e12 }'
}

: > ring_stop.log
narrowest_300=$(stops 300)
narrowest_600=$(stops 600)

# FIGURES
for name in narrowest_300 narrowest_600; do
    [[ ${!name} =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "measure $name missing"
done
echo "narrowest_pulse_ps = $(awk -v a="$narrowest_300" -v b="$narrowest_600" 'BEGIN { print (a < b ? a : b) }')"
echo "narrowest_pulse_300_ps = $narrowest_300"
echo "narrowest_pulse_600_ps = $narrowest_600"
awk '$2 == "MHz:" { sub(",", "", $4); sub(",", "", $6); print "band_" $1 " = " $4; print "vctrl_" $1 "_v = " $6 }' \
    ring_stop.log
