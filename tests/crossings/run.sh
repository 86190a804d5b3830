#!/bin/sh
# tools/crossings.py on made-up run folders
cd "$(dirname "$0")/../.." && exec python3 tests/crossings/test_crossings.py
