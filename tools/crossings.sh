#!/usr/bin/env bash
# Runs the block benches, trim and startup at the crossings of the corners
# and writes the printed figures to doc/records/crossings.txt.
set -uo pipefail
cd "$(dirname "$0")/.."

config=build/crossings/crossings.toml
record=doc/records/crossings.txt
jobs=${JOBS:-4}
benches=${BENCHES:-"sqrt_cell_transfer muldiv_transfer squarer_transfer ampdet_gain fbmul_transfer invmirror_transfer integrator_k bias_check trim startup"}
crossings=${CROSSINGS:-"ss_hot ff_cold ss_bcs ff_wcs"}
mkdir -p build/crossings

# CROSSING CORNERS
# These corners exist only in this run; the locked corners stay as they are.
{
    echo 'include = "signoff/araso.toml"'
    while read -r name process vdd temp passives; do
        printf '\n[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\n' "$name" "$process" "$vdd" "$temp"
        printf 'res = "%s"\ncap = "%s"\nhbt = "%s"\n' "$passives" "$passives" "$passives"
    done <<CORNERS
ss_hot ss 3.0 85 wcs
ff_cold ff 3.0 -20 bcs
ss_bcs ss 3.0 -20 bcs
ff_wcs ff 3.6 85 wcs
CORNERS
} > "$config"
signoff validate "$config" || exit 1

# ONE RUN A BENCH AND CROSSING
run() {
    local bench=$1 corner=$2
    local out=build/crossings/${bench}_${corner}
    if signoff sim "$config" "$bench" --corner "$corner" --samples 0 --out "$out" > "$out.log" 2>&1; then
        echo "ok"
    else
        echo "FAILED (exit $?)"
    fi > "$out.status"
}
export -f run
export config
for corner in $crossings; do
    for bench in $benches; do
        echo "$bench $corner"
    done
done | xargs -P "$jobs" -n 2 bash -c 'run "$0" "$1"'

# RECORD
{
    echo "Crossings of the corners, written by tools/crossings.sh (make crossings) on commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- . ':!doc' || echo ', with changes outside doc/')."
    echo "The integrator is extracted from its layout (capacitance only), every other cell is its schematic."
    echo "ss_hot: ss, 3.0 V, 85 C, wcs passives. ff_cold: ff, 3.0 V, -20 C, bcs passives."
    echo "ss_bcs: ss, 3.0 V, -20 C, bcs passives. ff_wcs: ff, 3.6 V, 85 C, wcs passives."
    for corner in $crossings; do
        for bench in $benches; do
            out=build/crossings/${bench}_${corner}
            echo
            echo "== $bench at $corner: $(cat "$out.status" 2>/dev/null || echo 'not run')"
            grep -E "^$bench |^row |^error|rror:" "$out.log" 2>/dev/null | grep -v "^Not a sign-off"
        done
    done
} > "$record"
echo "wrote $record"
! grep -q "FAILED\|not run" "$record"
