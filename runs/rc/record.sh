#!/usr/bin/env bash
# Rerun the rc records into one folder
# Usage: runs/rc/record.sh OUTDIR   (make rc: build/rc; JOBS, STARTUP_CORNERS, TANK_CORNERS)
set -uo pipefail
out=${1:-build/rc}
corners=tt,ss_cold,ff_hot
jobs=${JOBS:-2}
# one BLAS thread for the Python steps, which would otherwise take every core
export OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1
mkdir -p "$out"
status="$out/status.txt"
: > "$status"
failed=0

# run one step, and record how it ended
step() {
    local name=$1; shift
    local t0=$SECONDS
    echo "== rc: $name"
    if "$@" > "$out/$name.log" 2>&1; then
        echo "$name ok $((SECONDS - t0)) s" | tee -a "$status"
    else
        echo "$name FAILED $((SECONDS - t0)) s (see $out/$name.log)" | tee -a "$status"
        failed=1
    fi
}

# Simulate one bench at every corner. signoff sim exits 1 when a row is missed, which the rc
# netlist is expected to do: the step passes when every corner printed its figure.
simulate() {
    local config=$1 bench=$2 figure=$3 folder=$4 corner missing=0
    signoff sim "$config" "$bench" --corner $corners --out "$folder" -j "$jobs" || echo "rc: signoff sim exited $?"
    for corner in ${corners//,/ }; do
        grep -q "^$figure = " "$folder/spec/$bench/$corner/run.log" 2>/dev/null || { echo "rc: no $figure at $corner"; missing=1; }
    done
    return $missing
}

# simulate the drawn blocks, capacitance only and with resistance
step xcp_c   simulate signoff/pewlc_xcp.toml xcp_gm gneg_ratio "$out/xcp_c"
step xcp_rc  simulate runs/rc/pewlc_xcp_rc.toml xcp_gm gneg_ratio "$out/xcp_rc"
step bank_c  simulate signoff/pewlc_bank.toml bank_c q_lsb "$out/bank_c"
step bank_rc simulate runs/rc/pewlc_bank_rc.toml bank_c q_lsb "$out/bank_rc"

# trace the rc netlists' resistance paths
step paths_xcp  python3 runs/rc/paths.py "$out/xcp_rc/spec/xcp_gm/tt/cells.spice"
step paths_bank python3 runs/rc/paths.py "$out/bank_rc/spec/bank_c/tt/cells.spice"

# Compute the bank's series resistance from its drawn geometry, beside its rc netlist's mesh. The
# step fails unless the Q with the bench's channel was printed.
bank_geometry() {
    "${PYTHON_EXE:-python3}" runs/rc/bank_geometry.py --bench-c "$out/bank_c" --bench-rc "$out/bank_rc" \
        --mesh "$out/bank_rc/spec/bank_c/tt/cells.spice" | tee "$out/bank_geometry.txt" &&
        grep -q "Q, channel (bench on c) and wiring" "$out/bank_geometry.txt"
}
step bank_geometry bank_geometry

# Put the drawn series resistance beside each switch of the merged "c" bank (spice/standin.py, a
# unit's figure over a bit's units, half on each side, the trunks left out) and run bank_c on it.
bank_standin() {
    local corner=$1 values=$2 folder="$out/bank_standin/${2}_$1" unit
    mkdir -p "$folder"
    unit=$("${PYTHON_EXE:-python3}" runs/rc/bank_geometry.py --series "$values") &&
        python3 spice/standin.py bank build/merged/pewlc_bank.spice "$folder/pewlc_bank.spice" --trunk 1e-6 --unit "$unit" &&
        sed -e "s#build/merged/pewlc_bank.spice#$folder/pewlc_bank.spice#" -e 's#"tank_ac"#"bank_c"#' \
            -e 's#benches/tank_ac.sp#benches/bank_c.sp#' runs/rc/pewlc_tank_c.toml > "$folder/pewlc_bank_standin.toml" &&
        { signoff sim "$folder/pewlc_bank_standin.toml" bank_c --corner "$corner" --out "$folder/run" -j 1 || true; } &&
        grep -E '^(q_code15|c15_ff|dc_lsb_ff) = ' "$folder/run/spec/bank_c/$corner/run.log"
}
step bank_standin_typical_tt bank_standin tt typical
step bank_standin_high_ss_cold bank_standin ss_cold high
step bank_standin_low_ff_hot bank_standin ff_hot low
step bank_standin_magic_ss_cold bank_standin ss_cold magic

# Rerun xcp_gm on the rc netlist with the fixed capacitance's bodies, gates or all its terminals
# on their pins: which path takes the capacitance and which the conductance. The reruns take
# signoff's own .spiceinit (ngbehavior hsa: without it the kit's models give other figures).
cf_size=$(awk '/^set cf_w /{w=$3} /^set cf_l /{l=$3} END{print "w=" w " l=" l}' layout/pewlc_xcp.tcl)
tied() {
    local name=$1 corner=$2 terminals=$3 run="$out/xcp_rc/spec/xcp_gm/$2" folder="$out/tied/$1_$2" init
    shift 3
    mkdir -p "$folder"
    init=$(cd "$out/xcp_rc/spice" && pwd) || return 1
    python3 runs/rc/tie.py "$run/cells.spice" "$folder/cells.spice" --size "$cf_size" --tie "$terminals" "$@" &&
        cp "$run/run.sp" "$folder/run.sp" &&
        (cd "$folder" && SPICE_USERINIT_DIR="$init" ngspice -b run.sp > run.log 2>&1) &&
        grep -E '^(gdiff_ms|cdiff_ff|gneg_ratio) = ' "$folder/run.log"
}
for corner in ${corners//,/ }; do
    step tied_body_$corner tied body $corner body
    step tied_gate_$corner tied gate $corner gate
    step tied_all_$corner  tied all $corner body,gate,source,drain
done

# Put the geometry's series resistance a side (the kit's values at the corner) in place of the
# fixed capacitance's own paths: the pair's rc netlist with the drawn capacitance at the kit's sheets.
for pair in tt:typical ss_cold:high ff_hot:low tt:magic ss_cold:magic; do
    corner=${pair%:*} values=${pair#*:}
    series=$("${PYTHON_EXE:-python3}" runs/rc/geometry.py --series "$values")
    step series_${values}_$corner tied series_$values $corner body,gate,source,drain --series "$series"
done

# compute the geometry figures (KLayout's Python reads the GDS)
step geometry "${PYTHON_EXE:-python3}" runs/rc/geometry.py

# run the one-row bench
for corner in tt ss_cold ff_hot; do
    step cf_group_$corner runs/rc/cf_group.sh $corner "$out/cf_group/$corner"
done

# Run the start-up bench on the signed-off "c" configuration at every corner, and last with the
# pair from its rc extraction. signoff extracts that pair itself (no merged netlist), so each
# corner takes half an hour or more: STARTUP_CORNERS chooses them ("none" leaves it out).
startup_corners=${STARTUP_CORNERS:-ss_cold}
startup() {
    local config=$1 folder=$2 list=$3 corner missing=0
    signoff sim "$config" startup --corner "$list" --out "$folder" -j "$jobs" || echo "rc: signoff sim exited $?"
    for corner in ${list//,/ }; do
        grep -q "^final_v = " "$folder/spec/startup/$corner/run.log" 2>/dev/null || { echo "rc: no final_v at $corner"; missing=1; }
    done
    return $missing
}
step startup_c startup signoff/pewlc.toml "$out/startup_c" "$corners"

# Stand in for the rc pair with the merged "c" netlist and the geometry's series resistance a side
# on its two CF instances: a start-up run of about a minute a corner.
standin() {
    local corner=$1 values=$2 folder="$out/standin/${2}_$1" series
    mkdir -p "$folder"
    series=$("${PYTHON_EXE:-python3}" runs/rc/geometry.py --series "$values") &&
        python3 runs/rc/tie.py build/merged/pewlc_xcp.spice "$folder/pewlc_xcp.spice" --size "$cf_size" \
            --tie body,gate,source,drain --series "$series" &&
        sed "s#^parasitics = \"rc\"\$#parasitics = \"c\"\nextracted = \"$folder/pewlc_xcp.spice\"#" runs/rc/pewlc_rc.toml > "$folder/pewlc_standin.toml" &&
        { signoff sim "$folder/pewlc_standin.toml" startup --corner "$corner" --out "$folder/run" -j 1 || true; } &&
        grep -E '^final_v = ' "$folder/run/spec/startup/$corner/run.log"
}
step standin_typical_tt standin tt typical
step standin_high_ss_cold standin ss_cold high
step standin_low_ff_hot standin ff_hot low
step standin_magic_ss_cold standin ss_cold magic

# The poly sheet and poly contact for the pair's gates: the kit's at the corner, or Magic's.
poly_values() {
    if [ "$1" = magic ]; then echo "48.2,152"; return; fi
    awk -F= '/^\+ rp1=/ {s = $2} /^\+ rcp1=/ {c = $2} END {if (s == "" || c == "") exit 1; print s "," c}' \
        "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/rescap/res_$1__cap_$1.spice"
}

# Every drawn series resistance, as signoff/pewlc_loss.toml has it (make standin) but at the
# corner's own sheet and contact values: the fixed capacitance, the bank's switch paths, the
# pair's gate poly, and each tank port behind the trunk's budget of 0.1 ohm; the startup bench
# and the band bench on it.
standin_all() {
    local corner=$1 values=$2 folder="$out/standin_all/${2}_$1" cf unit gate
    mkdir -p "$folder"
    cf=$("${PYTHON_EXE:-python3}" runs/rc/geometry.py --series "$values") &&
        unit=$("${PYTHON_EXE:-python3}" runs/rc/bank_geometry.py --series "$values") &&
        gate=$(poly_values "$values") &&
        python3 spice/standin.py xcp build/merged/pewlc_xcp.spice "$folder/pewlc_xcp.spice" --trunk 0.1 --cf "$cf" --gate "$gate" &&
        python3 spice/standin.py bank build/merged/pewlc_bank.spice "$folder/pewlc_bank.spice" --trunk 0.1 --unit "$unit" &&
        sed -e "s#build/standin/#$folder/#" signoff/pewlc_loss.toml > "$folder/pewlc_loss.toml" &&
        printf '\n[[bench]]\nname = "band"\ndeck = "benches/band.sp"\n' >> "$folder/pewlc_loss.toml" &&
        { signoff sim "$folder/pewlc_loss.toml" startup band --corner "$corner" --out "$folder/run" -j 2 || true; } &&
        grep -E '^(final_v|settle_ns) = ' "$folder/run/spec/startup/$corner/run.log" &&
        grep -E '^(f_top_ghz|f_bottom_ghz|step_min_mhz|step_max_mhz) = ' "$folder/run/spec/band/$corner/run.log"
}
step standin_all_typical_tt standin_all tt typical
step standin_all_high_ss_cold standin_all ss_cold high
step standin_all_low_ff_hot standin_all ff_hot low
step standin_all_magic_ss_cold standin_all ss_cold magic

# The tank's AC bench (band 15 and band 0, tail code 15) on the "c" netlists, on the same with every
# drawn resistance (the fixed capacitance's and the bank's, the kit's values at the corner), and on
# the rc extraction of pair and bank together. An operating point and an AC sweep on that netlist
# take about 20 minutes of one core a corner; TANK_CORNERS chooses them ("none" leaves it out).
tank_corners=${TANK_CORNERS:-$corners}
step tank_c simulate runs/rc/pewlc_tank_c.toml tank_ac g_core_b15_ms "$out/tank_c"
tank_standin() {
    local corner=$1 values=$2 folder="$out/tank_standin/${2}_$1" cf unit gate
    mkdir -p "$folder"
    cf=$("${PYTHON_EXE:-python3}" runs/rc/geometry.py --series "$values") &&
        unit=$("${PYTHON_EXE:-python3}" runs/rc/bank_geometry.py --series "$values") &&
        gate=$(poly_values "$values") &&
        python3 spice/standin.py xcp build/merged/pewlc_xcp.spice "$folder/pewlc_xcp.spice" --trunk 1e-6 --cf "$cf" --gate "$gate" &&
        python3 spice/standin.py bank build/merged/pewlc_bank.spice "$folder/pewlc_bank.spice" --trunk 1e-6 --unit "$unit" &&
        sed -e "s#build/merged/pewlc_xcp.spice#$folder/pewlc_xcp.spice#" \
            -e "s#build/merged/pewlc_bank.spice#$folder/pewlc_bank.spice#" runs/rc/pewlc_tank_c.toml > "$folder/pewlc_tank_standin.toml" &&
        { signoff sim "$folder/pewlc_tank_standin.toml" tank_ac --corner "$corner" --out "$folder/run" -j 1 || true; } &&
        grep -E '^(f_b15_ghz|g_core_b15_ms|f_b0_ghz|g_core_b0_ms) = ' "$folder/run/spec/tank_ac/$corner/run.log"
}
step tank_standin_typical_tt tank_standin tt typical
step tank_standin_high_ss_cold tank_standin ss_cold high
step tank_standin_low_ff_hot tank_standin ff_hot low
step tank_standin_magic_ss_cold tank_standin ss_cold magic
if [ "$tank_corners" != none ]; then
    corners=$tank_corners step tank_rc simulate runs/rc/pewlc_tank_rc.toml tank_ac g_core_b15_ms "$out/tank_rc"
fi

# add up the tank's loss piece by piece beside the benches
tank_sum() {
    "${PYTHON_EXE:-python3}" runs/rc/bank_geometry.py --bench-c "$out/bank_c" --tank "$out/tank_c" "$out/tank_rc" \
        --tank-standin "$out/tank_standin/{values}_{corner}/run" | tee "$out/tank_sum.txt" &&
        grep -q "^bank_geometry: tank | tt b15" "$out/tank_sum.txt"
}
step tank_sum tank_sum

if [ "$startup_corners" != none ]; then
    step startup_rc startup runs/rc/pewlc_rc.toml "$out/startup_rc" "$startup_corners"
fi

# gather the blocks' figures
{
    echo "block,parasitics,corner,figure,value"
    for run in xcp_c xcp_rc bank_c bank_rc; do
        bench=$([ "${run%_*}" = xcp ] && echo xcp_gm || echo bank_c)
        for corner in ${corners//,/ }; do
            log="$out/$run/spec/$bench/$corner/run.log"
            [ -f "$log" ] || { echo "${run%_*},${run#*_},$corner,missing,"; continue; }
            grep -E '^(gneg_ratio|cdiff_ff|gdiff_ms|q_lsb|q_code15|g_off_us|dc_lsb_ff|c0_ff|c15_ff) = ' "$log" |
                sed -E "s/^([a-z0-9_]+) = ([^,]+).*/${run%_*},${run#*_},$corner,\1,\2/"
        done
    done
    for folder in "$out"/tied/*/; do
        name=$(basename "$folder")
        case $name in *_ss_cold) corner=ss_cold ;; *_ff_hot) corner=ff_hot ;; *) corner=tt ;; esac
        grep -E '^(gneg_ratio|cdiff_ff|gdiff_ms) = ' "$folder/run.log" 2>/dev/null |
            sed -E "s/^([a-z0-9_]+) = ([^,]+).*/xcp,rc cf ${name%_$corner},$corner,\1,\2/"
    done
    for folder in "$out"/standin/*/; do
        name=$(basename "$folder")
        grep -hE '^final_v = ' "$folder"run/spec/startup/*/run.log 2>/dev/null |
            sed -E "s/^([a-z0-9_]+) = ([^,]+).*/macro,c with cf ${name%%_*} series,${name#*_},\1,\2/"
    done
    for folder in "$out"/standin_all/*/; do
        name=$(basename "$folder")
        grep -hE '^(final_v|settle_ns|f_top_ghz|f_bottom_ghz|step_min_mhz|step_max_mhz) = ' "$folder"run/spec/{startup,band}/*/run.log 2>/dev/null |
            sed -E "s/^([a-z0-9_]+) = ([^,]+).*/macro,c with every ${name%%_*} series,${name#*_},\1,\2/"
    done
    for run in tank_c tank_rc; do
        for corner in ${corners//,/ }; do
            grep -E '^(f|g_core|g_tank|g_coil|c_core)_b(0|15)_[a-z]+ = ' "$out/$run/spec/tank_ac/$corner/run.log" 2>/dev/null |
                sed -E "s/^([a-z0-9_]+) = ([^,]+).*/tank,${run#*_},$corner,\1,\2/"
        done
    done
    for folder in "$out"/tank_standin/*/; do
        name=$(basename "$folder")
        grep -hE '^(f|g_core|g_tank)_b(0|15)_[a-z]+ = ' "$folder"run/spec/tank_ac/*/run.log 2>/dev/null |
            sed -E "s/^([a-z0-9_]+) = ([^,]+).*/tank,c with ${name%%_*} series,${name#*_},\1,\2/"
    done
    for folder in "$out"/bank_standin/*/; do
        name=$(basename "$folder")
        grep -hE '^(q_code15|c15_ff) = ' "$folder"run/spec/bank_c/*/run.log 2>/dev/null |
            sed -E "s/^([a-z0-9_]+) = ([^,]+).*/bank,c with ${name%%_*} series,${name#*_},\1,\2/"
    done
    for run in startup_c startup_rc; do
        for corner in ${corners//,/ }; do
            grep -E '^(final_v|settle_ns) = ' "$out/$run/spec/startup/$corner/run.log" 2>/dev/null |
                sed -E "s/^([a-z0-9_]+) = ([^,]+).*/macro,${run#*_},$corner,\1,\2/"
        done
    done
} > "$out/figures.csv"
echo "== rc: figures in $out/figures.csv, steps in $status"
exit $failed
