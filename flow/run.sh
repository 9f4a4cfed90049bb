#!/bin/bash
# The logic's flow bench: pewlc_cal through the kit's stock OpenROAD flow ($FLOW_HOME, sky130hd,
# flow/config.mk) into build/flow, then times the routed design at the slow and at the fast
# corner, one corner at a time (flow/sta.tcl), and prints:
#   violations = N       routing DRC errors + antenna violations + max slew/cap/fanout
#                        violations at either corner
#   setup_slack_ns = X   worst setup slack over the two corners, 5% derate
#   hold_slack_ns = Y    worst hold slack over the two corners, 5% derate
# Any step that fails or leaves no result prints no figure and exits 1.
set -u -o pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
fail() { echo "flow: $*" >&2; exit 1; }

for t in make yosys openroad; do command -v "$t" >/dev/null || fail "$t is not installed"; done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

rm -rf "$work" && mkdir -p "$work" || fail "cannot make $work"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" PEWLC_ROOT="$root" \
    >"$work/flow.log" 2>&1 || { tail -20 "$work/flow.log" >&2; fail "the flow failed (see $work/flow.log)"; }

results=$work/results/sky130hd/pewlc_cal/base
logs=$work/logs/sky130hd/pewlc_cal/base
for f in 6_final.odb 6_final.spef; do [ -s "$results/$f" ] || fail "the flow left no $f"; done

# routing DRC errors: the detailed router's last count
drc=$(grep -h 'Number of violations = ' "$logs"/5_2_route.log 2>/dev/null | tail -1 | sed -E 's/.*= ([0-9]+)\.?$/\1/')
[[ "$drc" =~ ^[0-9]+$ ]] || drc=""
[ -n "$drc" ] || fail "no violation count in $logs/5_2_route.log"

lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
setup="" hold="" other=0
for corner in slow fast; do
    case $corner in
        slow) file=sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) file=sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef STA_LIB=$lib/$file \
    STA_SDC=$root/flow/constraint.sdc STA_CORNER=$corner \
        openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" >"$work/sta_$corner.log" 2>&1 \
        || fail "openroad STA failed at $corner (see $work/sta_$corner.log)"
    line=$(grep -E "^corner $corner setup_ns " "$work/sta_$corner.log") || fail "no slack at $corner"
    set -- $line
    [ $# -eq 14 ] || fail "unreadable STA line: $line"
    s=$4 h=$6
    other=$((other + $8 + ${10} + ${12} + ${14}))
    setup=$(awk -v a="$s" -v b="$setup" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')
    hold=$(awk -v a="$h" -v b="$hold" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')
    echo "$line"
done

# the logic's power at typical, an estimate stated apart from the analog power (flow/sta.tcl)
STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef STA_LIB=$lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
STA_SDC=$root/flow/constraint.sdc STA_CORNER=typical \
    openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" >"$work/sta_typical.log" 2>&1 \
    || fail "openroad STA failed at typical (see $work/sta_typical.log)"
pline=$(grep -E "^corner typical power_mw " "$work/sta_typical.log") || fail "no power estimate at typical"
set -- $pline
[[ "$4" =~ ^[0-9.eE+-]+$ ]] || fail "unreadable power line: $pline"
echo "logic_power_mw = $4"

echo "flow_minutes = $(awk -v s="$(( $(date +%s) - start ))" 'BEGIN { printf "%.1f", s / 60 }')"
echo "violations = $((drc + other))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
