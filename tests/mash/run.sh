#!/bin/sh
set -e
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
OUT="$ROOT/build/mash"
mkdir -p "$OUT"
verilator --cc --exe --build -j 1 -Wall --x-assign unique --x-initial unique \
    --top-module hoira_mash --Mdir "$OUT/obj" -CFLAGS -O2 -o tb_mash \
    "$ROOT/rtl/hoira_mash.sv" "$ROOT/tests/mash/tb_mash.cpp" > "$OUT/build.log" 2>&1 \
    || { cat "$OUT/build.log"; echo "mash: Verilator build failed" >&2; exit 1; }
# make build stops here
[ "${1:-}" = "--build-only" ] && exit 0
"$OUT/obj/tb_mash"
