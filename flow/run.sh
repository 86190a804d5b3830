#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
for tool in openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

mkdir -p "$root/build/flow"
exec make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$root/build/flow" \
    NUM_CORES=2 \
    "${@:-finish}"
