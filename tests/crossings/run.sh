#!/bin/sh
cd "$(dirname "$0")/../.." && exec python3 tests/crossings/test_crossings.py
