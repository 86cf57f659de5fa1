#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

rm -rf "$work"
mkdir -p "$work"

# Synthesis to the final report. The flow's own 'make lvs' fails as installed
# on this platform, so it is left out.
make -C "${FLOW_HOME:?FLOW_HOME is not set}" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    AGOLF_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
