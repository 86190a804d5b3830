#!/usr/bin/env bash
set -eu
cd "$(dirname "$0")/../.."
python3 tests/flow/test_flow.py
