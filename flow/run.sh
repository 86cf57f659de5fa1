#!/bin/sh
set -eu

# One variant of the controller a call: 1 for one filter, 2 for the I/Q pair.
channels=${1:?usage: run.sh CHANNELS}
case "$channels" in
    1|2) ;;
    *) echo "run.sh: CHANNELS must be 1 or 2, not $channels" >&2; exit 2 ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow/channels$channels"

rm -rf "$work"
mkdir -p "$work"

# Synthesis to the final report. The flow's own 'make lvs' fails as installed
# on this platform, so it is left out.
make -C "${FLOW_HOME:?FLOW_HOME is not set}" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    AGOLF_ROOT="$root" \
    AGOLF_CHANNELS="$channels" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
