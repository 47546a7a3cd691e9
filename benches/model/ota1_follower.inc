* =============================================================================
* ota1_follower.inc          OTA1 in unity DC feedback for offset runs
* =============================================================================
* The bench's parts around one OTA1, whose instance the offset deck writes
* beside it: each output drives the opposite input, the integration phase's
* feedback made a short, so the differential output is the input offset to
* within 1/A. The bias currents are the bias cell's for the nominal circuit,
* and the bench servo holds the output common mode.

.subckt ota1_follower outp outn cmfb vbref ibn ibp vcm vdd
iibn     vdd  ibn {ibn_bias}
iibp     ibp  0   {ibp_bias}
eservo   cmfb 0 vol='v(vbref) + 0.5*(v(outp)+v(outn)) - v(vcm)'
.ends ota1_follower
