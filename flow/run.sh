#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/orfs"
rm -rf "$work"
mkdir -p "$work"
cd "$work"

orfs() {
  make -s --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

step() {
  local log=$1
  shift
  if ! "$@" > "$log" 2>&1; then
    tail -n 30 "$log"
    echo "failed: $* (log in $work/$log)" >&2
    exit 1
  fi
}

# stock flow, RTL to the routed and extracted layout
step flow.log orfs finish

for corner in slow fast; do
  export SEQ_CORNER=$corner
  step "timing_$corner.log" orfs run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM="timing_$corner"
  grep "corner: setup slack" "timing_$corner.log"
done

step figures.log orfs run RUN_SCRIPT="$root/flow/figures.tcl" RUN_LOG_NAME_STEM=figures
for figure in route_violations setup_slack_ns hold_slack_ns; do
  grep -E "^$figure = " figures.log || { echo "no $figure in $work/figures.log" >&2; exit 1; }
done
