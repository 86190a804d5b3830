#!/bin/sh
cd "$(dirname "$0")/../.." && exec python3 tests/loop/test_measures.py
