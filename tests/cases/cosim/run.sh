#!/bin/bash
# Runs the hand test of the d_cosim subcircuit: builds the Verilog, writes a copy of the subcircuit
# with $ROOT's file linked into the run folder (ngspice lowers the case of sim_args paths, as the
# sign-off does), and runs the deck with ngspice -b. Exits non-zero on any failure.
set -euo pipefail
root=$(cd "$(dirname "$0")/../../.." && pwd)
out=$root/build/cosim
for t in iverilog ngspice; do command -v $t >/dev/null || { echo "error: $t is not installed"; exit 1; }; done
mkdir -p "$out" "$root/build/rtl"
iverilog -g2012 -o "$root/build/rtl/pewlc_cal_cosim.vvp" "$root/rtl/pewlc_cal_cosim.v" "$root/rtl/pewlc_cal.sv"
ln -sf "$root/build/rtl/pewlc_cal_cosim.vvp" "$out/cal.vvp"
sed 's|\$ROOT/build/rtl/pewlc_cal_cosim.vvp|./cal.vvp|' "$root/spice/pewlc_cal_cosim.spice" >"$out/pewlc_cal_cosim.spice"
cp "$root/tests/cases/cosim/cal_cosim.sp" "$out/"
cd "$out"
timeout 300 ngspice -b cal_cosim.sp >cal_cosim.log 2>&1 || { tail -20 cal_cosim.log; echo "error: ngspice failed (see $out/cal_cosim.log)"; exit 1; }
grep -E '^(trial codes|cal|enlow|cosim_failures)' cal_cosim.log
bad=$(grep -E '^cosim_failures = [0-9]+$' cal_cosim.log | sed 's/.* = //')
[ -n "$bad" ] || { echo "cosim test: no result line (see $out/cal_cosim.log)"; exit 1; }
[ "$bad" -eq 0 ] || { echo "cosim test: $bad checks failed"; exit 1; }
