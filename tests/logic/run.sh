#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."
out=build/logic/bench
mkdir -p "$out"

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

# the shell's own time and its children's, as two lines of user and system time
times > "$out/times.txt"
awk 'function seconds(x) { split(x, part, "m"); return part[1] * 60 + part[2] }
     { total += seconds($1) + seconds($2) }
     END { printf "cpu_minutes = %.3f\n", total / 60 }' "$out/times.txt"
