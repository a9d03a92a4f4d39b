#!/usr/bin/env bash
# runs every test program and adds up their closing lines
set -uo pipefail
cd "$(dirname "$0")/.."

passed=0
failed=0
status=0
run() {
  local output
  output=$("$@" 2>&1)
  local code=$?
  printf '%s\n' "$output"
  local last
  last=$(printf '%s\n' "$output" | tail -n 1)
  if [[ $last =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
    passed=$((passed + BASH_REMATCH[1]))
    failed=$((failed + BASH_REMATCH[2]))
  else
    echo "tests: $* ended without a count"
    failed=$((failed + 1))
  fi
  [ "$code" -eq 0 ] || status=1
}

run build/model/test_eye tests/cases build/model/scratch build/model/lane_measure
run build/model/test_model tests/cases build/model/scratch build/model/link
run python3 tests/test_model.py
run python3 tests/test_channel.py
run python3 tests/test_lane.py
run python3 tests/test_serialiser.py
run python3 tests/test_nearend.py
run python3 tests/test_corrector.py
run build/logic/test_plant
run build/duty/test_duty tests/cases build/model/scratch
run python3 tests/test_detector.py

echo "$passed passed, $failed failed"
[ "$status" -eq 0 ] && [ "$failed" -eq 0 ]
