#!/bin/bash
# Controller through the stock OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
python=${PYTHON:-python3}

# Two threads keep the flow within its share of the machine
orfs() {
  make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

setting() {
  local value
  value=$(orfs -s "print-$1" | sed -n "s|^$1: ||p")
  [ -n "$value" ] || { echo "flow: the flow sets no $1" >&2; return 1; }
  echo "$value"
}

# Start from an empty work folder
echo "flow: work folder $work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/timing_*
mkdir -p "$work"
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
reports=$(setting REPORTS_DIR)
constraints=$(setting CONTROLLER_SDC)

# Run the flow from synthesis to the final report
echo "flow: OpenROAD-flow-scripts on rtl/ginkgo_ctrl.sv, log in $work/flow.log"
start=$(date +%s)
if ! orfs > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "flow: OpenROAD-flow-scripts failed" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# Time the routed design at each corner
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  echo "flow: timing at the $corner corner"
  if ! TIMING_CORNER=$corner \
       TIMING_LIBERTY=$(setting "$variable") \
       TIMING_OUT="$work/timing_$corner.txt" \
       TIMING_PATHS="$work/timing_$corner.rpt" \
       RESULTS_DIR=$results \
       CONTROLLER_SDC=$constraints \
       openroad -exit -no_init -no_splash -threads 1 "$root/flow/report.tcl" > "$work/timing_$corner.log" 2>&1; then
    tail -n 20 "$work/timing_$corner.log"
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
  grep "^timing $corner:" "$work/timing_$corner.log"
done

# Print the figures
"$python" "$root/flow/figures.py" \
  --route-metrics "$logs/5_2_route.json" \
  --drc-report "$reports/5_route_drc.rpt" \
  --final-metrics "$logs/6_report.json" \
  --slow "$work/timing_slow.txt" \
  --fast "$work/timing_fast.txt"
