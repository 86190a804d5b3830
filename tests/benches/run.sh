#!/bin/sh
# the coldstart and vco benches' measurements on synthetic edges and waveforms
cd "$(dirname "$0")/../.." && exec python3 tests/benches/test_measures.py
