#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# Yosys's abc hangs under a long TMPDIR when TERM is unset.
export TMPDIR=/tmp
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

work=build/flow
logs=$work/logs/sky130hd/sequencer/base
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk
      WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}")
rm -rf "$work"
mkdir -p "$work"

# SYNTHESIS TO ROUTED LAYOUT
start=$(date +%s)
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s" >&2

# TIMING AT BOTH CORNERS
if ! "${orfs[@]}" run RUN_SCRIPT=flow/figures.tcl RUN_LOG_NAME_STEM=figures > "$work/figures.log" 2>&1; then
  tail -n 20 "$work/figures.log" >&2
  echo "timing failed, see $work/figures.log" >&2
  exit 1
fi
grep -E '^(period_ns|setup_slack_ns|hold_slack_ns) = ' "$work/figures.log" > "$work/figures.txt" || true
if [ "$(wc -l < "$work/figures.txt")" -ne 3 ]; then
  echo "timing figures missing from $work/figures.log" >&2
  exit 1
fi
cat "$work/figures.txt"

# ROUTER VIOLATIONS
python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
print("route_violations =", int(metrics["detailedroute__route__drc_errors"]))
PYTHON
