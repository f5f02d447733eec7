#!/bin/sh
# Compiles and runs the modulator testbenches. Run from the project root.

set -u

IVERILOG="iverilog -g2012 -Wall"
OUT=build/rtl
status=0

mkdir -p "$OUT" || exit 1

# run_bench NAME FIGURE: prints the bench's one figure line, or fails
run_bench() {
    name=$1
    figure=$2
    log="$OUT/$name.log"

    if ! $IVERILOG -o "$OUT/$name.vvp" rtl/pwm_mod.sv rtl/sequencer.sv rtl/reset_sync.sv "tb/$name.sv" >"$OUT/$name.compile.log" 2>&1; then
        cat "$OUT/$name.compile.log" >&2
        echo "rtl_check: $name does not compile" >&2
        return 1
    fi

    if ! vvp -n "$OUT/$name.vvp" >"$log" 2>&1; then
        cat "$log" >&2
        echo "rtl_check: $name did not run to its end" >&2
        return 1
    fi

    # Exactly one figure line, as the bench prints it last
    count=$(grep -c "^$figure = [0-9][0-9]*\$" "$log")
    if [ "$count" -ne 1 ]; then
        cat "$log" >&2
        echo "rtl_check: $name printed $count lines of $figure" >&2
        return 1
    fi

    grep -v "^$figure = " "$log" >&2
    grep "^$figure = " "$log"
}

run_bench pwm_mod_tb failures || status=1
run_bench pwm_mod_reset_tb unknown_outputs || status=1

exit $status
