#!/bin/sh
# the loop bench's measurements on synthetic edge lists
cd "$(dirname "$0")/../.." && exec python3 tests/loop/test_measures.py
