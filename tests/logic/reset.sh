#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/logic"
mkdir -p "$out"

iverilog -g2012 -o "$out/reset.vvp" -s reset_tb "$root/tests/logic/reset_tb.sv" "$root"/rtl/*.sv \
    > "$out/reset_build.log" 2>&1 || { cat "$out/reset_build.log"; echo "reset: iverilog build failed" >&2; exit 1; }

vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1 || { cat "$out/reset.log"; echo "reset: vvp failed" >&2; exit 1; }
cat "$out/reset.log"

# the count is the figure, so a missing line is a failure
grep -q '^unknown_outputs = [0-9][0-9]*$' "$out/reset.log" || { echo "reset: no unknown_outputs line" >&2; exit 1; }
