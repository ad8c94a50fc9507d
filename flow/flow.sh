#!/bin/sh
# ============================================================================
# flow.sh    Stock OpenROAD flow of the sequencer netlist
# ============================================================================

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow/work}
netlist=$root/build/seq/scull_seq.v

if [ ! -s "$netlist" ]; then
    echo "flow.sh: $netlist is missing, run make seq first" >&2
    exit 1
fi
for name in FLOW_HOME PDK_ROOT; do
    eval "value=\${$name:-}"
    if [ -z "$value" ]; then
        echo "flow.sh: $name is not set" >&2
        exit 1
    fi
done

# ----------------------------------------------------------------------------
# Place and route
# ----------------------------------------------------------------------------

# A stale run would hand old reports to the parser, so the work folder is
# emptied first.
rm -rf "$work/orfs"
mkdir -p "$work/orfs"

# Variables given to an outer make (CORNER=, CORNERS=) travel in MAKEFLAGS
# and would override the flow's own settings, so they are dropped.
unset MAKEFLAGS MFLAGS MAKELEVEL

if ! make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        SCULL_ROOT="$root" \
        WORK_HOME="$work/orfs" \
        NUM_CORES=2 \
        finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

exec python3 "$root/flow/results.py" "$work/orfs" --netlist "$netlist" --cells "$work/cells.rpt"
