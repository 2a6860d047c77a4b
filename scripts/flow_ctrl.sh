#!/bin/sh
# HELDA control flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=${FLOW_WORK:-$root/build/flow}
cores=${NUM_CORES:-$(nproc)}
results=$work/results/ihp-sg13g2/helda_ctrl/base
reports=$work/reports/ihp-sg13g2/helda_ctrl/base
logs=$work/logs/ihp-sg13g2/helda_ctrl/base

# start from a clean work folder so that no stage of an earlier run is reused
rm -rf "$work"
mkdir -p "$work"

# run the stock flow to the final netlist and parasitics
echo "flow_ctrl: stock flow of helda_ctrl on $cores cores, logs in $logs"
TMPDIR=/tmp make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow_ctrl: the flow failed, see $work/flow.log" >&2; exit 1; }

# report each corner's worst setup and hold on the routed netlist
echo "flow_ctrl: slack of each corner, written to $reports/corner_slack.rpt"
RESULTS_DIR=$results REPORTS_DIR=$reports SDC=$root/flow/constraint.sdc \
  PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 \
  openroad -no_init -no_splash -exit "$root/flow/corner_slack.tcl" > "$logs/corner_slack.log" 2>&1 \
  || { tail -20 "$logs/corner_slack.log"; echo "flow_ctrl: the slack report failed" >&2; exit 1; }

for name in 6_final.v 6_final.spef; do
  [ -s "$results/$name" ] || { echo "flow_ctrl: the flow wrote no $name" >&2; exit 1; }
done
echo "flow_ctrl: done, routed netlist in $results"
