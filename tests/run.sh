#!/usr/bin/env bash
# Hoira's test command (make test): the project's own tests, then `signoff run` whole on each
# configuration in signoff/, then the pending list. Closes with 'N passed, N failed'.
# A part that can't run counts as failed; signoff's exit code is its verdict (OPEN exits 0 with
# every failure on the pending list; FAIL exits 1).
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
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue;; esac
  step "signoff $(basename "$config" .toml)" signoff run "$config"
done
echo "== signoff/pending (every figure not yet met, and every part not built yet)"
cat signoff/pending
echo "tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
