#!/bin/sh
# the coldstart, vco and quad benches' measurements on synthetic edges and waveforms
cd "$(dirname "$0")/../.." || exit 1
python3 tests/benches/test_measures.py || exit 1
exec python3 tests/benches/test_quad.py
