#!/bin/sh
# =============================================================================
# run.sh          sequencer and modulator model, self-checking, in Icarus
# =============================================================================
# Prints "failures = N" and "unknown_outputs = N". Exits non-zero only when
# the bench cannot run or does not print both counts.
set -e
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build/tests/seq}
mkdir -p "$WORK"
iverilog -g2012 -Wall -I "$ROOT/tests/seq" -o "$WORK/tb_sdm_seq.vvp" \
    "$ROOT/rtl/sdm_seq.sv" "$ROOT/model/sdm_model.sv" "$ROOT/tests/seq/tb_sdm_seq.sv"
vvp -n "$WORK/tb_sdm_seq.vvp" +params="$ROOT/tests/seq/model_params.txt" |
    tee "$WORK/tb_sdm_seq.log"
grep -q '^failures = [0-9][0-9]*$' "$WORK/tb_sdm_seq.log" &&
    grep -q '^unknown_outputs = [0-9][0-9]*$' "$WORK/tb_sdm_seq.log"
