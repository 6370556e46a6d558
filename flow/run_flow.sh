#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh: ORFS place and route of kawvo_cal, then its figures
# ----------------------------------------------------------------------------
set -euo pipefail

die() { echo "run_flow: $*" >&2; exit 1; }

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")
cfg=$root/flow/kawvo_cal/config.mk
cores=${KAWVO_FLOW_CORES:-2}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "no ORFS at FLOW_HOME='${FLOW_HOME:-}'"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || die "no sky130A under PDK_ROOT='${PDK_ROOT:-}'"
for t in make openroad yosys klayout python3 timeout realpath; do
  command -v "$t" > /dev/null || die "$t not found"
done
case "$out/" in "$(realpath "$FLOW_HOME")"/*) die "build folder $out is inside FLOW_HOME" ;; esac

# A fresh run: ORFS under orfs/, the reports read under report/
work=$out/orfs
rep=$out/report
rm -rf "$work" "$rep"
mkdir -p "$work" "$rep"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$cfg" WORK_HOME="$work" FLOW_VARIANT=base
      NUM_CORES="$cores" TMPDIR=/tmp)

# Corner Liberty, as config.mk gives it to the flow
"${orfs[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES > "$rep/libs.txt" 2>&1 \
  || die "ORFS could not read $cfg"
declare -A lib
for c in slow fast; do
  C=${c^^}
  lib[$c]=$(sed -n "s/^${C}_LIB_FILES: *//p" "$rep/libs.txt")
  [ -f "${lib[$c]}" ] || die "no $c Liberty from config.mk: '${lib[$c]}'"
done

# Synthesis to the final GDS, and the platform's KLayout DRC of it
t0=$SECONDS
echo "run_flow: ORFS into $work (log $out/orfs.log)" >&2
timeout 3600 "${orfs[@]}" finish drc > "$out/orfs.log" 2>&1 \
  || { tail -25 "$out/orfs.log" >&2; die "ORFS failed or timed out"; }
res=$work/results/sky130hd/kawvo_cal/base
logs=$work/logs/sky130hd/kawvo_cal/base
rpts=$work/reports/sky130hd/kawvo_cal/base
for f in "$res/6_final.odb" "$res/6_final.spef" "$res/6_final.gds"; do
  [ -s "$f" ] || die "ORFS left no $f"
done
cp "$logs/5_2_route.log" "$rep/route.log" || die "no routing log"
cp "$rpts/5_route_drc.rpt" "$rep/route_drc.rpt" || die "no routing DRC report"
cp "$rpts/6_drc.lyrdb" "$rep/drc.lyrdb" || die "no KLayout DRC report"

# OpenSTA on the routed block, one corner a session
for c in slow fast; do
  KAWVO_RESULTS=$res KAWVO_CORNER=$c KAWVO_LIB=${lib[$c]} KAWVO_OUT=$rep \
  KAWVO_SDC=$root/flow/kawvo_cal/constraint.sdc \
    timeout 600 openroad -no_init -no_splash -exit -threads 1 \
      "$root/flow/kawvo_cal/report.tcl" > "$rep/sta_$c.log" 2>&1 \
    || { tail -25 "$rep/sta_$c.log" >&2; die "timing session at $c failed"; }
done
wall=$((SECONDS - t0))

figs=$(python3 "$root/flow/flow_figures.py" "$rep") || die "reports not read"
echo "flow_wall_s = $wall"
echo "$figs"
