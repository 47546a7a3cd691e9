* =============================================================================
* density_kit.sp          256-cycle density, every cell on transistors
* =============================================================================

.include $ROOT/spice/sdm.spice
.include $ROOT/benches/density.inc
.end
