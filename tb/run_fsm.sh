#!/bin/bash
# The logic's bench "fsm": builds and runs the self-checking bench (tb/pewlc_cal_tb.sv) and the
# reset test (tb/pewlc_cal_reset_tb.sv) on rtl/pewlc_cal.sv with Icarus, and prints two figures:
#   failures = N         failed checks of the self-checking bench (0 passes)
#   unknown_outputs = N  output bits seen unknown after reset (0 passes)
# A figure is printed only for a run that reached its end marker and whose exit status agrees
# with its figure ($fatal when the figure is not 0); anything else (a missing tool, a compile
# error, a crash, a time-out, a missing line) prints no figure and exits 1. A run that finished
# and found failures prints its figure and exits 0, so that the row judges the number.
# Runs from the project's root; works in $SIGNOFF_DIR when the sign-off sets it, else build/fsm.
set -u -o pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/fsm}
mkdir -p "$work" || exit 1

for t in iverilog vvp timeout; do
    command -v "$t" >/dev/null || { echo "fsm: $t is not installed" >&2; exit 1; }
done

# run NAME TB FIGURE MARKER: build and run one bench; on success echo its figure's value
run() {
    local name=$1 tb=$2 figure=$3 marker=$4 rc value
    if ! iverilog -g2012 -I "$root/tb" -o "$work/$name.vvp" "$root/$tb" "$root/rtl/pewlc_cal.sv" >"$work/$name.build.log" 2>&1; then
        cat "$work/$name.build.log" >&2; echo "fsm: iverilog failed on $tb" >&2; return 1
    fi
    timeout 300 vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1
    rc=$?
    if ! grep -qx "$marker" "$work/$name.log"; then
        tail -5 "$work/$name.log" >&2; echo "fsm: $tb did not run to its end (exit $rc)" >&2; return 1
    fi
    value=$(grep -E "^$figure = [0-9]+\$" "$work/$name.log" | tail -1 | sed 's/.* = //')
    if [ -z "$value" ]; then
        echo "fsm: $tb printed no $figure" >&2; return 1
    fi
    if { [ "$value" -eq 0 ] && [ $rc -ne 0 ]; } || { [ "$value" -ne 0 ] && [ $rc -eq 0 ]; }; then
        echo "fsm: $tb printed $figure = $value but exited $rc" >&2; return 1
    fi
    echo "$value"
}

bench=$(run pewlc_cal_tb tb/pewlc_cal_tb.sv failures "fsm bench finished") || exit 1
reset=$(run pewlc_cal_reset_tb tb/pewlc_cal_reset_tb.sv unknown_outputs "reset test finished") || exit 1
grep -E '^cases = ' "$work/pewlc_cal_tb.log"
echo "failures = $bench"
echo "unknown_outputs = $reset"
