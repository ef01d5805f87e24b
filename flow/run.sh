#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
work=build/flow
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk"
      WORK_HOME="$PWD/$work" NUM_CORES=1)
logs=$work/logs/sky130hd/pa_ctrl/base

rm -rf "$work"
mkdir -p "$work"
start=$SECONDS

# STOCK FLOW
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow stopped, see $work/flow.log" >&2
  exit 1
fi

# EACH CORNER ALONE
for corner in slow fast; do
  if ! "${orfs[@]}" run RUN_SCRIPT="$PWD/flow/corner_slack.tcl" RUN_LOG_NAME_STEM="timing_$corner" \
      TIMING_CORNER="$corner" > /dev/null 2>&1; then
    echo "flow: timing at the $corner corner failed, see $logs/timing_$corner.log" >&2
    exit 1
  fi
done

synthesised=$(awk '$NF == "cells" {print $1; exit}' "$work/reports/sky130hd/pa_ctrl/base/synth_stat.txt")
placed=$(grep -o '"finish__design__instance__count__stdcell": [0-9]*' "$logs/6_report.json" | grep -o '[0-9]*$' || true)
echo "cells: ${synthesised:-?} after synthesis, ${placed:-?} placed with taps and repair buffers"
echo "flow run time: $((SECONDS - start)) s"
python3 -m measure.cli flow --route "$logs/5_2_route.log" \
  --timing "$logs/timing_slow.log" "$logs/timing_fast.log"
