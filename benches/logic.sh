#!/bin/bash
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"

# The logic bench runs no ngspice. It takes only fail from the library and skips bench_init.
bench_name=logic
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rtlogic=${RTLOGIC:-$root/build/bin/rtlogic}
plant=${LOGIC_PLANT:-$root/model/plant_tt.txt}
dir=${SIGNOFF_DIR:-$PWD}

[[ -s $plant ]] || fail "$plant is missing; model/make_plant.sh writes it from the model bench at tt"
mkdir -p "$dir"
cd "$dir"

# BUILD
# The bench must test the RTL of this tree (a planted fault patches rtl/), so the Verilated model
# is brought up to date first. A tree copied with its build folder keeps a CMake cache that names
# the original sources, so such a copy builds afresh in the run folder.
if [[ -z ${RTLOGIC:-} ]]; then
    build=$root/build/model
    cache=$build/CMakeCache.txt
    if [[ -f $cache ]] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$root/model" "$cache"; then
        build=$dir/model_build
        rtlogic=$dir/bin/rtlogic
    fi
    {
        [[ -f $build/CMakeCache.txt ]] ||
            cmake -S "$root/model" -B "$build" -DCMAKE_BUILD_TYPE=Release -DMODEL_BIN_DIR="$(dirname "$rtlogic")"
        cmake --build "$build" -j1 --target rtlogic
    } > build_model.log 2>&1 || fail "the model build failed (see $dir/build_model.log)"
fi
[[ -x $rtlogic ]] || fail "$rtlogic is missing (make model)"

# CASES
status=0
TIMEFORMAT='%U %S'
{ time "$rtlogic" "$plant" > logic.out 2> logic.err || status=$?; } 2> logic.cpu
[[ $status -eq 0 ]] || fail "rtlogic ended with status $status (see $dir/logic.err)"
grep -q '^failures = [0-9]*$' logic.out || fail "rtlogic printed no failure count"
grep -q '^cases = [0-9]*$' logic.out || fail "rtlogic printed no case count"

cat logic.out
echo "logic bench: $(awk '{ printf "%.1f", $1 + $2 }' logic.cpu) s of CPU"
