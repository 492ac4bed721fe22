#!/usr/bin/env bash
set -u

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
status=0

# BENCH NAME, TOP, FIGURE AND SOURCES
run() {
    local name=$1 top=$2 figure=$3
    shift 3
    local log=$out/$name.log

    if ! iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$out/$name.vvp" "$@" >"$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log" >&2
        echo "tb/logic.sh: $name does not compile" >&2
        return 1
    fi

    timeout 600 vvp -N "$out/$name.vvp" >"$log" 2>&1
    local code=$?
    grep -E '^(FAIL|UNKNOWN)' "$log" >&2

    # Icarus reports some run-time errors and carries on, so they are looked for in the log.
    if [ $code -ne 0 ] || grep -q -E 'VVP ERROR|FATAL|Error:' "$log"; then
        tail -n 5 "$log" >&2
        echo "tb/logic.sh: $name stopped with an error (exit code $code), see $log" >&2
        return 1
    fi

    local lines
    lines=$(grep -E "^logic\.$figure = [0-9]+\$" "$log")
    if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
        echo "tb/logic.sh: $name did not print logic.$figure exactly once, see $log" >&2
        return 1
    fi
    echo "${lines#logic.}"
}

# BENCHES
run ishp_ctrl_tb ishp_ctrl_tb failures \
    model/ishpinbuffer.sv tb/ishp_ctrl_tb.sv rtl/ishp_ctrl.sv || status=1

run ishp_ctrl_reset_tb ishp_ctrl_reset_tb reset_unknown_outputs \
    tb/ishp_ctrl_reset_tb.sv rtl/ishp_ctrl.sv || status=1

exit $status
