#!/bin/sh
# =============================================================================
# synth_seq.sh          synthesise sdm_seq onto kit cells as SPICE
# =============================================================================
set -e
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
LIB=$KIT/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
OUT=build/seq
mkdir -p $OUT
# abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp

# Stubs in the kit's SPICE port order, so that write_spice keeps that order
python3 scripts/seq_spice.py stubs $KIT/spice/sky130_fd_sc_hd.spice $OUT/kit_stubs.v

yosys -q -l $OUT/synth.log -p "
read_verilog -lib $OUT/kit_stubs.v
read_verilog -sv -DSYNTHESIS rtl/sdm_seq.sv
synth -top sdm_seq
dfflibmap -liberty $LIB -dont_use *lpflow*
abc -liberty $LIB -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
tee -o $OUT/stat.txt stat -liberty $LIB
write_verilog -noattr $OUT/sdm_seq.v
setattr -mod -unset top sdm_seq
write_spice -nc_prefix nc_ $OUT/sdm_seq.yosys.spice
"
python3 scripts/seq_spice.py netlist $KIT/spice/sky130_fd_sc_hd.spice \
    $OUT/sdm_seq.yosys.spice $OUT/sdm_seq.spice
