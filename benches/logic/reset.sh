#!/usr/bin/env bash
# Controller reset test in Icarus

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
run_dir="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$run_dir"

# Compile the controller with the test
echo "reset: compiling into $run_dir"
iverilog -g2012 -Wall -o "$run_dir/reset_test.vvp" \
  "$root/rtl/ginkgo_ctrl.sv" "$root/benches/logic/reset_test.sv"

# Run it, keeping a log beside the compiled test
echo "reset: running"
status=0
vvp -n "$run_dir/reset_test.vvp" | tee "$run_dir/reset_test.log" || status=$?
if [ "$status" -ne 0 ]; then
  echo "reset: FAIL vvp exited with status $status"
  exit 1
fi

# Require both counts. Their values are judged as figures, so a run that
# counts unknown outputs still exits cleanly and is not taken for a crash.
unknown_lines=$(grep -c -E '^unknown_outputs = [0-9]+$' "$run_dir/reset_test.log" || true)
if [ "$unknown_lines" -ne 1 ]; then
  echo "reset: FAIL found $unknown_lines lines of unknown outputs, expected one"
  exit 1
fi
failure_lines=$(grep -c -E '^reset_failures = [0-9]+$' "$run_dir/reset_test.log" || true)
if [ "$failure_lines" -ne 1 ]; then
  echo "reset: FAIL found $failure_lines lines of reset failures, expected one"
  exit 1
fi
