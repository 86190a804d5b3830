#!/bin/sh
cd "$(dirname "$0")/../.." || exit 1
python3 tests/benches/test_measures.py || exit 1
exec python3 tests/benches/test_quad.py
