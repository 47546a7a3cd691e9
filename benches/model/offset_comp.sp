* =============================================================================
* offset_comp.sp          comparator offset of ten mismatch draws
* =============================================================================
* Ten comparators, each drawing its own mismatch, strobed at 10 MHz. A copy's
* offset is its mean input over the last eight decisions, and the spread of
* its input there shows that the dither was reached.
* The run uses Gear integration at a relative tolerance of 1e-4. At the
* default tolerance the latch's decisions on sub-millivolt inputs followed
* the integration error, and identical nominal comparators stalled up to
* 6 mV either side of zero. These settings agree within 0.3 mV with 1e-5 and
* 0.5 ns steps.

.include $ROOT/benches/model/comp_servo.inc

.param vcm   = {(vrefp + vrefn) / 2}

vsupply  vdd       0 {vdd}
vdriver  vdd_drv   0 {vdd}
vstrobe  strobe_in 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rstrobe  strobe_in strobe_gate 1k

xc1      vin1 strobe_gate vdd vdd_drv comp_servo
xc2      vin2 strobe_gate vdd vdd_drv comp_servo
xc3      vin3 strobe_gate vdd vdd_drv comp_servo
xc4      vin4 strobe_gate vdd vdd_drv comp_servo
xc5      vin5 strobe_gate vdd vdd_drv comp_servo
xc6      vin6 strobe_gate vdd vdd_drv comp_servo
xc7      vin7 strobe_gate vdd vdd_drv comp_servo
xc8      vin8 strobe_gate vdd vdd_drv comp_servo
xc9      vin9 strobe_gate vdd vdd_drv comp_servo
xc10     vin10 strobe_gate vdd vdd_drv comp_servo

.save v(vin1) v(vin2) v(vin3) v(vin4) v(vin5) v(vin6) v(vin7) v(vin8) v(vin9) v(vin10)
.options method=gear reltol=1e-4
.tran 1n 2.6u 0 2n

.control
set num_threads=1
run
foreach copy 1 2 3 4 5 6 7 8 9 10
  meas tran offset avg v(vin$copy) from=1.8u to=2.6u
  meas tran top max v(vin$copy) from=1.8u to=2.6u
  meas tran bottom min v(vin$copy) from=1.8u to=2.6u
  let spread = top - bottom
  echo "copy $copy $&offset $&spread"
end
.endc
.end
