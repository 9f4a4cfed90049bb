#!/usr/bin/env bash
# Run benches/cf_group.sp at one corner
# Usage: runs/rc/cf_group.sh CORNER OUTDIR   (CORNER: tt, ss_cold or ff_hot)
# signoff runs no deck that holds none of its cells, so the corner's model lines are written here
# in the same order as signoff's own header, and its .spiceinit settings beside the deck.
set -euo pipefail
corner=$1
out=$2
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined

# choose the corner
case $corner in
    tt)      process=tt; rescap=typical; params="fet_tt res_nom cap_nom"; temp=27 ;;
    ss_cold) process=ss; rescap=high; params="fet_ss res_high cap_high"; temp=-40 ;;
    ff_hot)  process=ff; rescap=low; params="fet_ff res_low cap_low"; temp=85 ;;
    *) echo "error: unknown corner $corner"; exit 2 ;;
esac

# read the drawn dimensions from the GDS
mkdir -p "$out"
"${PYTHON_EXE:-python3}" runs/rc/geometry.py --params "$out/cf_geometry.param" > "$out/geometry.log"

# write the deck with the corner's models
{
    head -1 benches/cf_group.sp
    printf '.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n'
    printf '.param process_mc_factor=1\n.param mismatch_factor=1\n'
    for p in $params; do echo ".include $kit/continuous/parameters_$p.spice"; done
    for m in global fet bjt diodes resistors capacitors; do echo ".include $kit/continuous/models_$m.spice"; done
    echo ".include $kit/corners/$process.spice"
    echo ".include $kit/corners/$process/specialized_cells.spice"
    echo ".include $kit/rescap/res_${rescap}__cap_${rescap}.spice"
    echo ".include $kit/rescap/res_${rescap}__cap_${rescap}__lin.spice"
    echo ".temp $temp"
    tail -n +2 benches/cf_group.sp
} > "$out/run.sp"

# run and report, with signoff's start-up settings (the kit's models expect ngbehavior hsa)
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$out/.spiceinit"
echo "cf_group $corner: running in $out"
(cd "$out" && SPICE_USERINIT_DIR=. ngspice -b run.sp > run.log 2>&1) || { echo "cf_group $corner: ngspice failed (see $out/run.log)"; exit 1; }
if grep -qi "error" "$out/run.log"; then echo "cf_group $corner: ngspice reported an error (see $out/run.log)"; exit 1; fi
grep -E '^[a-z0-9_]+ = ' "$out/run.log" | sed "s/^/cf_group $corner: /"
