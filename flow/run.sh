#!/usr/bin/env bash
# ==============================================================================
# run.sh: telcyc_ctrl through the stock ORFS flow
# ==============================================================================

set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# every run starts from synthesis
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# two cores: the block is small and the machine is shared
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
