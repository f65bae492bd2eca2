#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# run_logic.sh  Icarus runs of the trim logic benches
#-------------------------------------------------------------------------------
set -u -o pipefail

# Paths stay relative to the project root, so a copied project runs its own
cd "$(dirname "$0")/../.." || exit 1
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work" || exit 1

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "run_logic: $tool not found" >&2; exit 1; }
done

# Compile and run one bench; its figure line must appear exactly once
run_bench() {
    local bench=$1 figure=$2 lines
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" \
        "tests/logic/$bench.sv" rtl/trim_fsm.sv > "$work/$bench.compile.log" 2>&1 \
        || { cat "$work/$bench.compile.log" >&2; echo "run_logic: $bench does not compile" >&2; return 1; }
    vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1 \
        || { tail -20 "$work/$bench.log" >&2; echo "run_logic: $bench failed in vvp" >&2; return 1; }
    grep -v -E "^$figure = |\\\$finish called" "$work/$bench.log"
    lines=$(grep -c -E "^$figure = [0-9]+$" "$work/$bench.log")
    [ "$lines" -eq 1 ] || { echo "run_logic: $bench printed $lines '$figure' lines" >&2; return 1; }
    grep -E "^$figure = [0-9]+$" "$work/$bench.log"
}

run_bench trim_fsm_tb failures        || exit 1
run_bench reset_tb    unknown_outputs || exit 1
