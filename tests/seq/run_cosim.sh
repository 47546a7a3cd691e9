#!/bin/sh
# =============================================================================
# run_cosim.sh          run the co-simulated sequencer's reset bench
# =============================================================================
set -e
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
WORK=$ROOT/build/tests/seq_cosim

# The Makefile builds the bench, so the view gets the decks' flags and files
make -s -C "$ROOT" build/tests/seq_cosim/tb_sdm_seq_cosim.vvp

vvp -n "$WORK/tb_sdm_seq_cosim.vvp" | tee "$WORK/tb_sdm_seq_cosim.log"
grep -q '^failures = 0$' "$WORK/tb_sdm_seq_cosim.log" &&
    grep -q '^unknown_outputs = 0$' "$WORK/tb_sdm_seq_cosim.log"
