* =============================================================================
* offset_nominal.sp          OTA1 and comparator offsets without mismatch
* =============================================================================
* One follower and one comparator of the offset decks, for the systematic
* offsets of the nominal circuit

.include $ROOT/benches/model/ota1_follower.inc
.include $ROOT/benches/model/comp_servo.inc

.param vcm   = {(vrefp + vrefn) / 2}

vsup     vdd       0 {vdd}
vdriver  vdd_drv   0 {vdd}
vvcm     vcm_ota   0 {vcm_bias}
vstrobe  strobe_in 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rstrobe  strobe_in strobe_gate 1k

xf1      outp1 outn1 vcm_ota vdd ota1_follower
xc1      vin1 strobe_gate vdd vdd_drv comp_servo

.save v(vin1) v(outp1) v(outn1)
* Gear at a relative tolerance of 1e-4, as in the comparator's offset deck
.options method=gear reltol=1e-4
.tran 1n 2.6u 0 2n

.control
set num_threads=1
op
let offset = v(outp1) - v(outn1)
echo "ota_offset_v = $&offset"
destroy all
run
meas tran offset avg v(vin1) from=1.8u to=2.6u
meas tran top max v(vin1) from=1.8u to=2.6u
meas tran bottom min v(vin1) from=1.8u to=2.6u
let spread = top - bottom
echo "comp_offset_v = $&offset"
echo "comp_spread_v = $&spread"
.endc
.end
