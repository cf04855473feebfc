#!/usr/bin/env bash
# Stock OpenROAD flow of the chip sequencer on sky130hd, then its slack and route figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${1:-}" ]; then
  work=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
cores=${NUM_CORES:-2}

# Fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

flow_make() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    PROJECT_ROOT="$root" NUM_CORES="$cores" "$@"
}

if ! flow_make finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "run_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# Slack at each corner from the routed and extracted layout
flow_var() {
  flow_make --no-print-directory "print-$1" | sed -n "s/^$1: //p"
}
results=$(flow_var RESULTS_DIR)
logs=$(flow_var LOG_DIR)
reports=$(flow_var REPORTS_DIR)
if ! RESULTS_DIR="$results" CORNERS="$(flow_var CORNERS)" \
     SLOW_LIB_FILES="$(flow_var SLOW_LIB_FILES)" FAST_LIB_FILES="$(flow_var FAST_LIB_FILES)" \
     openroad -threads "$cores" -no_init -exit "$root/flow/report_slack.tcl" > "$work/slack.log" 2>&1; then
  tail -n 20 "$work/slack.log" >&2
  echo "run_flow: the slack report failed, see $work/slack.log" >&2
  exit 1
fi

python3 "$root/flow/flow_report.py" "$work/slack.log" "$logs/5_2_route.log" "$reports/5_route_drc.rpt"
