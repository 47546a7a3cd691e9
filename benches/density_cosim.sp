* =============================================================================
* density_cosim.sp          256-cycle density, sequencer co-simulated as logic
* =============================================================================
* The sequencer's logic runs in Icarus behind its kit output drivers.
* ngspice cuts trtol to 1 wherever an XSPICE device is present, unless
* xtrtol is set before the run, so both are set here. The .options line
* must follow the fixture's, which it overrides. trtol = 3 lost a ph2
* pulse at ff_hot in 2.5 MS/s mode; trtol = 2 matched the runs on
* transistors at trtol = 1 in every corner, mode and input.

.control
set xtrtol=2
.endc

.include $ROOT/build/seq/sdm_cosim.spice
.include $ROOT/benches/sdm_seq_cosim.inc
.include $ROOT/benches/density.inc
.options trtol=2
.end
