#!/bin/bash
set -uo pipefail

fail() {
  echo "logic: $*" >&2
  exit 1
}

make -s -f rtl/logic.mk logic-bench >&2 || fail "build failed"

# verilator bench
bench=$(build/logic/logic_bench) || fail "logic_bench did not finish"
printf '%s\n' "$bench"
closing=$(printf '%s\n' "$bench" | tail -n 1)
[[ $closing =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]] || fail "logic_bench ended without a count"
passed=${BASH_REMATCH[1]}
failed=${BASH_REMATCH[2]}

# the logic's PRBS bytes against the sequence that the transistor benches send
bytes=$(build/logic/logic_bytes 64) || fail "logic_bytes did not finish"
verdict=$(printf '%s\n' "$bytes" | python3 -c '
import sys
sys.path.insert(0, "benches")
from common import prbs7
lines = sys.stdin.read().split()
ok = len(lines) == 64 and all(len(line) == 8 and set(line) <= set("01") for line in lines)
print("pass" if ok and "".join(lines) == "".join(map(str, prbs7(512))) else "FAIL")
') || fail "PRBS comparison did not run"
echo "case logic_bytes_prbs7        $verdict  64 bytes of logic_bytes against the benches' prbs7"
if [ "$verdict" = pass ]; then
  passed=$((passed + 1))
else
  failed=$((failed + 1))
fi

# icarus reset test
reset=$(vvp -n build/logic/reset_test.vvp) || fail "reset test did not finish"
printf '%s\n' "$reset" | grep -v '^unknown_outputs = ' >&2
unknown=$(printf '%s\n' "$reset" | sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p')
[ -n "$unknown" ] || fail "reset test printed no unknown_outputs"

echo "failures = $failed"
echo "cases = $((passed + failed))"
echo "unknown_outputs = $unknown"
