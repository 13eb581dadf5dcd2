#!/usr/bin/env bash
# ============================================================================
# controller.sh    stock ORFS flow of the controller on sky130hd
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder of the kits}"

# whole flow from an empty folder, or the ORFS targets given
# ORFS rebuilds by file dates alone, so a changed SDC or configuration would
# leave old results in place.
if [ $# -eq 0 ]; then
    rm -rf "$work"
    set -- finish
fi
mkdir -p "$work"
cd "$work"

export BIDREL_ROOT=$root
export TMPDIR=/tmp
make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    "$@"
