#!/bin/bash
# Runs the kit's stock OpenROAD flow (ORFS in $FLOW_HOME) on lagaz_sar with
# flow/config.mk, through to the routed and filled 6_final.odb and its GDS.
# Work folders under build/flow (or $1). The stock `make lvs` is not run: it
# fails as installed.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
mkdir -p "$work"
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish
