#!/bin/sh
# =============================================================================
# run.sh          run the sequencer's self-checking bench in Icarus
# =============================================================================
# Prints "failures = N" and "unknown_outputs = N"; exits non-zero on any.
set -e
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build/tests/seq}
mkdir -p "$WORK"
iverilog -g2012 -Wall -I "$ROOT/tests/seq" -o "$WORK/tb_sdm_seq.vvp" \
    "$ROOT/rtl/sdm_seq.sv" "$ROOT/tests/seq/tb_sdm_seq.sv"
vvp -n "$WORK/tb_sdm_seq.vvp" | tee "$WORK/tb_sdm_seq.log"
grep -q '^failures = 0$' "$WORK/tb_sdm_seq.log" &&
    grep -q '^unknown_outputs = 0$' "$WORK/tb_sdm_seq.log"
