#!/usr/bin/env bash
# rutil_ctrl from RTL to a routed, filled GDS through the kit's stock OpenROAD flow.
# FLOW_WORK names the work folder (default build/flow); it is emptied first.
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
[[ -f "$FLOW_HOME/Makefile" ]] || { echo "flow: no Makefile in $FLOW_HOME" >&2; exit 1; }
work=$(realpath -m "${FLOW_WORK:-build/flow}")
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc can hang with a long TMPDIR when TERM is unset, as it is in CI
export TMPDIR=/tmp
export TERM=${TERM:-xterm}

make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-1}" finish
