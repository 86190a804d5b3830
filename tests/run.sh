#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
passed=0; failed=0
step() {
  local name=$1; shift
  echo "== $name: $*"
  "$@"; local rc=$?
  if [ "$rc" -eq 0 ]; then passed=$((passed + 1)); echo "== $name: passed"
  else failed=$((failed + 1)); echo "== $name: FAILED (exit $rc)"; fi
}
step mash bash tests/mash/run.sh
step model make --no-print-directory -C model test
step benches bash tests/benches/run.sh
step model-bench python3 benches/model.py --self-test
step spur-measures python3 benches/spur.py --self-test
step reg-measures python3 benches/reg.py --self-test
step loop-bench python3 benches/loop.py --self-test
step loop-measures bash tests/loop/run.sh
step crossings-table bash tests/crossings/run.sh
step flow-measures bash tests/flow/run.sh
echo "tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
