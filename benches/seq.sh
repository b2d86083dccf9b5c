#!/usr/bin/env bash
set -euo pipefail

# The benches are built from rtl/roval_seq.sv here and never from build/rtl, because a planted
# fault patches the RTL in a copy of the project and that copy must be the one simulated.
out=${SIGNOFF_DIR:-build/seq}
mkdir -p "$out"

# A figure must appear exactly once as "NAME = N", or the run is void.
figure() {
    local log=$1 name=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
    if [ -z "$lines" ] || [ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]; then
        echo "error: $log has no single '$name = N' line" >&2
        tail -20 "$log" >&2
        exit 1
    fi
    echo "${lines##* }"
}

# Runs one bench and echoes its first marked lines. A run whose count is 0 checked nothing.
run_bench() {
    local bench=$1 count=$2 mark=$3 counted
    if ! iverilog -g2012 -o "$out/$bench.vvp" "benches/$bench.sv" rtl/roval_seq.sv \
        > "$out/$bench.build.log" 2>&1; then
        cat "$out/$bench.build.log" >&2
        echo "error: iverilog failed on benches/$bench.sv" >&2
        exit 1
    fi
    if ! vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1; then
        tail -20 "$out/$bench.log" >&2
        echo "error: vvp failed on $bench" >&2
        exit 1
    fi
    grep -E "^$mark " "$out/$bench.log" | head -20 >&2 || true
    counted=$(figure "$out/$bench.log" "$count")
    if [ "$counted" -eq 0 ]; then
        echo "error: $bench has $count = 0" >&2
        exit 1
    fi
}

# SELF-CHECKING BENCH
run_bench roval_seq_tb cycles FAIL
failures=$(figure "$out/roval_seq_tb.log" failures)

# RESET TEST
run_bench roval_seq_reset_tb samples UNKNOWN
unknowns=$(figure "$out/roval_seq_reset_tb.log" unknowns)

echo "failures = $failures"
echo "unknowns = $unknowns"
