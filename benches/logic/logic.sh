#!/usr/bin/env bash
# Controller logic bench around the model in Icarus

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
run_dir="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$run_dir"

# Compile the controller and the model with the bench
echo "logic: compiling into $run_dir"
iverilog -g2012 -Wall -o "$run_dir/logic_bench.vvp" \
  "$root/rtl/ginkgo_ctrl.sv" "$root/model/ginkgo_model.sv" "$root/benches/logic/logic_bench.sv"

# Run it, keeping a log beside the compiled bench
echo "logic: running"
status=0
vvp -n "$run_dir/logic_bench.vvp" | tee "$run_dir/logic_bench.log" || status=$?
if [ "$status" -ne 0 ]; then
  echo "logic: FAIL vvp exited with status $status"
  exit 1
fi

# A charge solve that did not converge voids the run
if grep -q '^ginkgo_model: error' "$run_dir/logic_bench.log"; then
  echo "logic: FAIL the model reported an error"
  exit 1
fi

# Require both counts. The failure count is judged as a figure, so a run with
# failed checks still exits cleanly and is not taken for a crash.
for name in checks failures; do
  lines=$(grep -c -E "^$name = [0-9]+$" "$run_dir/logic_bench.log" || true)
  if [ "$lines" -ne 1 ]; then
    echo "logic: FAIL found $lines lines of $name, expected one"
    exit 1
  fi
done

# Count the failures that signoff/pending does not list
python3 "$root/scripts/listed_misses.py" "$run_dir/logic_bench.log" "$root/signoff/pending"
