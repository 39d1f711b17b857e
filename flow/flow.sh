#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}" "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

# The flow runs on two cores at most, so that it can share the machine with the analog benches.
cores=${NUM_CORES:-2}
(( cores > 2 )) && cores=2

work=$SIGNOFF_DIR/orfs
rm -rf "$work"
mkdir -p "$work"
cd "$work"

export ALFOS_ROOT=$root WORK_HOME=$work NUM_CORES=$cores
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk")

# RTL TO ROUTED LAYOUT
if ! "${orfs[@]}" finish > make.log 2>&1; then
  tail -n 40 make.log
  echo "error: the flow failed, see $work/make.log" >&2
  exit 1
fi

results=$work/results/sky130hd/alfos_digital/base
logs=$work/logs/sky130hd/alfos_digital/base
odb=$results/6_final.odb
[[ -s $odb ]] || { echo "error: $odb is missing" >&2; exit 1; }

# ROUTING VIOLATIONS
route_json=$logs/5_2_route.json
violations=$(python3 - "$route_json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
PY
) || { echo "error: no violation count in $route_json" >&2; exit 1; }

# PARASITICS
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
for rc in max min; do
  ODB_FILE=$odb RCX_FILE=$rules.$rc.calibre SPEF_FILE=$work/alfos_digital.$rc.spef \
    openroad -no_splash -exit "$root/flow/extract.tcl" > "extract_$rc.log" 2>&1 \
    || { tail -n 20 "extract_$rc.log"; echo "error: extraction at $rc RC failed" >&2; exit 1; }
done

# TIMING
library() { "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"; }
export SLOW_LIB_FILES FAST_LIB_FILES
SLOW_LIB_FILES=$(library SLOW_LIB_FILES)
FAST_LIB_FILES=$(library FAST_LIB_FILES)
[[ -n $SLOW_LIB_FILES && -n $FAST_LIB_FILES ]] || { echo "error: no Liberty files from the flow configuration" >&2; exit 1; }

ODB_FILE=$odb SDC_FILE=$root/flow/alfos_digital.sdc SLOW_SPEF=$work/alfos_digital.max.spef FAST_SPEF=$work/alfos_digital.min.spef \
  openroad -no_splash -exit "$root/flow/timing.tcl" > timing.log 2>&1 \
  || { tail -n 30 timing.log; echo "error: timing failed" >&2; exit 1; }

grep -E '^corner ' timing.log
slack=$(grep -E '^(setup|hold)_slack_ns = -?[0-9.]+$' timing.log) || true
if [[ $(wc -l <<< "$slack") -ne 2 ]]; then
  tail -n 30 timing.log
  echo "error: timing printed no slack figures" >&2
  exit 1
fi
echo "$slack"
echo "violations = $violations"
