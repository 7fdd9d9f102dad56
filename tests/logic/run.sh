#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
build="$root/build/logic"
mkdir -p "$build"

status=0

# BENCH RUNNER
run_bench() {
    local bench="$1" figure="$2"
    local image="$build/$bench.vvp" log="$build/$bench.log"
    local value

    echo "== $bench"
    rm -f "$image" "$log"
    if ! iverilog -g2012 -Wall -o "$image" "$root/rtl/nunitsteer_ctrl.sv" "$root/tests/logic/$bench.sv"; then
        echo "$bench: compilation failed"
        status=1
        return
    fi

    # vvp can exit 0 after a runtime error, so the printed figure is the verdict.
    if ! (cd "$build" && vvp -n "$image") >"$log" 2>&1; then
        echo "$bench: vvp exited with an error"
        status=1
    fi
    cat "$log"

    value="$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log")"
    if [ "$(printf '%s\n' "$value" | grep -c .)" -ne 1 ]; then
        echo "$bench: expected exactly one line '$figure = N'"
        status=1
    elif [ "$value" -ne 0 ]; then
        echo "$bench: $figure = $value"
        status=1
    fi
}

run_bench nunitsteer_ctrl_tb failures
run_bench nunitsteer_ctrl_reset_tb unknown_outputs

exit "$status"
