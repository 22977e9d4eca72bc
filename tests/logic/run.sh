#!/usr/bin/env bash
# Builds and runs every Icarus testbench of the calibration logic.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${LOGIC_TEST_DIR:-$root/build/tests/logic}
mkdir -p "$work"

passed=0
failed=0
for bench in "$root"/tests/logic/tb_*.sv; do
  name=$(basename "$bench" .sv)
  log=$work/$name.log

  if ! iverilog -g2012 -Wall -o "$work/$name.vvp" "$root/rtl/humtri_cal.sv" \
      "$root/tests/logic/cal_harness.sv" "$bench" >"$log" 2>&1; then
    cat "$log"
    echo "FAIL $name build"
    failed=$((failed + 1))
    continue
  fi

  # A bench that crashes or stops before its END line counts as a failure.
  vvp -n "$work/$name.vvp" >>"$log" 2>&1
  status=$?
  if [ "$status" -ne 0 ]; then
    echo "FAIL $name run, exit status $status"
    failed=$((failed + 1))
  fi
  grep -E '^(PASS|FAIL) ' "$log"
  if ! grep -q "^END $name " "$log"; then
    echo "FAIL $name ended early"
    failed=$((failed + 1))
  fi
  passed=$((passed + $(grep -c '^PASS ' "$log")))
  failed=$((failed + $(grep -c '^FAIL ' "$log")))
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
