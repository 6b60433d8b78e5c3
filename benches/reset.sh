#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
dir=${SIGNOFF_DIR:-$PWD/build/reset}

fail() {
    echo "reset: $*" >&2
    exit 1
}

command -v iverilog > /dev/null || fail "iverilog is missing"
command -v vvp > /dev/null || fail "vvp is missing"
mkdir -p "$dir"
cd "$dir"

# COMPILE AND RUN
sources=("$root"/rtl/*.sv)
[[ -e ${sources[0]} ]] || fail "no RTL in $root/rtl"
iverilog -g2012 -s reset_tb -o reset.vvp "$root/benches/reset/reset_tb.sv" "${sources[@]}" \
    > compile.log 2>&1 || fail "iverilog failed (see $PWD/compile.log)"

TIMEFORMAT='%U %S'
status=0
{ time vvp -n reset.vvp > reset.log 2>&1 || status=$?; } 2> reset.cpu
[[ $status -eq 0 ]] || fail "vvp ended with status $status (see $PWD/reset.log)"
grep -q '^reset test finished' reset.log || fail "the simulation did not reach its end (see $PWD/reset.log)"

# FIGURE
count=$(awk '$1 == "unknown_outputs" && $2 == "=" { value = $3 } END { print value }' reset.log)
[[ $count =~ ^[0-9]+$ ]] || fail "no unknown_outputs count (see $PWD/reset.log)"
grep '^sample ' reset.log || true
echo "cpu seconds $(awk '{ printf "%.2f", $1 + $2 }' reset.cpu)"
echo "unknown_outputs = $count"
