#!/bin/sh
# =============================================================================
# seq_flow.sh          sdm_seq through the kit's OpenROAD flow
# =============================================================================
set -e
ROOT=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# -----------------------------------------------------------------------------
# Work folder and tools
# -----------------------------------------------------------------------------
BASE=${1:-$SIGNOFF_DIR}
if [ -z "$BASE" ]; then
    echo "seq_flow: give a work folder, or set SIGNOFF_DIR" >&2
    exit 1
fi
mkdir -p "$BASE"
WORK=$(cd "$BASE" && pwd)/orfs
rm -rf "$WORK"
mkdir -p "$WORK"

for tool in make yosys openroad klayout python3; do
    command -v $tool > /dev/null || { echo "seq_flow: $tool not found" >&2; exit 1; }
done
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "seq_flow: no flow Makefile in $FLOW_HOME" >&2
    exit 1
fi

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------
# abc hangs with a long TMPDIR. A calling make's flags would hand the flow its
# job slots, so they are dropped. The flow writes into its working folder
# too, so it runs there.
export TMPDIR=/tmp
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -C "$WORK" -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" PDK_ROOT="$PDK_ROOT" \
        DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" finish \
        > "$WORK/flow.log" 2>&1; then
    tail -20 "$WORK/flow.log" >&2
    echo "seq_flow: the flow failed, see $WORK/flow.log" >&2
    exit 1
fi

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
RUN=sky130hd/sdm_seq/base
python3 "$ROOT/scripts/flow_figures.py" "$WORK/logs/$RUN/5_2_route.json" \
    "$WORK/reports/$RUN/6_corner_slack.rpt"
