#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
out=build/logic/bench
mkdir -p "$out"
started=$(date +%s.%N)

# model library, then the bench
{ make -C model && g++ -std=c++17 -O2 -Wall -Wextra -Imodel -o "$out/logic_bench" \
      tests/logic/bench.cpp tests/logic/measure.cpp model/build/libhoira_model.a -pthread; } \
    > "$out/build.log" 2>&1 || { cat "$out/build.log"; echo "logic: build failed" >&2; exit 1; }

"$out/logic_bench" . | tee "$out/bench.log"
status=${PIPESTATUS[0]}
[ "$status" -eq 0 ] || { echo "logic: bench exited with $status" >&2; exit 1; }
tail -n 1 "$out/bench.log" | grep -q '^failures = [0-9][0-9]*$' \
    || { echo "logic: the bench printed no failures line" >&2; exit 1; }

bash tests/logic/reset.sh || { echo "logic: reset test failed" >&2; exit 1; }

awk -v s="$started" -v e="$(date +%s.%N)" 'BEGIN { printf "bench_minutes = %.3f\n", (e - s) / 60 }'
