#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
jobs=${NUM_CORES:-2}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# FLOW
# make runs from the run folder rather than with -C, so that no tool writes into $FLOW_HOME.
flow=(make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES="$jobs" PETWAKE_ROOT="$root")

if ! "${flow[@]}" route > flow.log 2>&1; then
  tail -n 40 flow.log
  echo "flow: the stock flow stopped before the end of detailed routing, see $work/flow.log" >&2
  exit 1
fi

# FIGURES
if ! "${flow[@]}" run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=figures > figures.log 2>&1; then
  tail -n 40 figures.log
  echo "flow: the timing script on the routed design failed, see $work/figures.log" >&2
  exit 1
fi

grep -E '^[0-9]_[0-9a-z_]+ +[0-9]+ +[0-9]+ ' flow.log || true

design=ihp-sg13g2/petwake_ctrl/base
python3 "$root/flow/figures.py" \
  --timing "$work/logs/$design/figures.log" \
  --drc "$work/reports/$design/5_route_drc.rpt" \
  --route-log "$work/logs/$design/5_2_route.log"
