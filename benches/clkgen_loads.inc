* =============================================================================
* clkgen_loads.inc          the loads of the clock generator's outputs
* =============================================================================
* Each line's load as make phase-loads measured it at tt (both integrators,
* the first as extracted, the comparator and the top level's 30 fF wire
* estimates), rounded up by about 5 %: the charge that the line takes on its
* rising edge, divided by vdd. The complements load more than the true
* phases because they drive the switches' 12 um PMOS. dacn and dacnb load
* as dacp and dacpb. The comparator's strobe input is in each deck itself.
* clkg drives the sequencer's clock pins, about 30 fF.
cload_ph1    ph1    vss 120f
cload_ph1b   ph1b   vss 175f
cload_ph1d   ph1d   vss 90f
cload_ph1db  ph1db  vss 145f
cload_ph2    ph2    vss 120f
cload_ph2b   ph2b   vss 180f
cload_ph2d   ph2d   vss 60f
cload_ph2db  ph2db  vss 70f
cload_dacp   dacp   vss 70f
cload_dacpb  dacpb  vss 100f
cload_dacn   dacn   vss 70f
cload_dacnb  dacnb  vss 100f
cload_clkg   clkg   vss 30f
