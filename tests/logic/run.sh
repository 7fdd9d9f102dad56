#!/usr/bin/env bash
# Prints failures = N and unknown_outputs = N, and exits non-zero only when a bench did not run
# to its figure (compilation failed, vvp crashed or stopped, or the figure is missing).
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
build="$root/build/logic"
params="$root/tests/logic/nunitsteer_logic.params"
mkdir -p "$build"

# BENCH RUNNER
run_bench() {
    local bench="$1" figure="$2"
    shift 2
    local image="$build/$bench.vvp" log="$build/$bench.log"
    local value fails

    rm -f "$image" "$log"
    if ! iverilog -g2012 -Wall -o "$image" "$root/rtl/nunitsteer_ctrl.sv" "$@" "$root/tests/logic/$bench.sv" \
        >"$build/$bench.compile.log" 2>&1; then
        cat "$build/$bench.compile.log"
        echo "$bench: compilation failed"
        exit 1
    fi

    if ! (cd "$build" && vvp -n "$image" +params="$params") >"$log" 2>&1; then
        tail -n 20 "$log"
        echo "$bench: vvp stopped, see $log"
        exit 1
    fi

    # vvp can report a runtime fault and still exit 0
    if grep -q -E '^(VVP ERROR|FATAL|ERROR)' "$log"; then
        grep -m 5 -E '^(VVP ERROR|FATAL|ERROR)' "$log"
        echo "$bench: vvp reported a fault, see $log"
        exit 1
    fi

    value="$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log")"
    if [ "$(printf '%s\n' "$value" | grep -c .)" -ne 1 ]; then
        echo "$bench: no single line '$figure = N' in $log"
        exit 1
    fi

    fails="$(grep -c '^FAIL' "$log" || true)"
    if [ "$fails" -gt 0 ]; then
        grep -m 10 '^FAIL' "$log"
        echo "$bench: $fails failed checks, see $log"
    fi
    grep '^checked ' "$log" | sed "s/^/$bench: /" || true
    echo "$figure = $value"
}

run_bench nunitsteer_ctrl_tb failures "$root/model/nunitsteer_model.sv"
run_bench nunitsteer_ctrl_reset_tb unknown_outputs
