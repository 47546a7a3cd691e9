* =============================================================================
* offset_comp.sp          comparator offset, one servo a copy
* =============================================================================
* Comparators strobed at 10 MHz, each in its own servo. model_params.py
* writes the $COPY lines once for each copy k = 0, 1, ..., with {cell} the
* copy's comparator: the nominal cell, a cell with one device's gate
* shifted by a multiple of its threshold sigma (the offset's sensitivity),
* or, in the population's runs, the cell itself drawing its own mismatch.
* A copy's offset is its mean input over the last eight decisions, and the
* spread of its input there shows that the dither was reached.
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

$COPY xs{k} vin{k} inp{k} inn{k} clkc{k} outp{k} outn{k} strobe_gate vdd vdd_drv comp_servo
$COPY xc{k} inp{k} inn{k} clkc{k} outp{k} outn{k} vdd 0 {cell}

$COPY .save v(vin{k})
.options method=gear reltol=1e-4
.tran 1n 2.6u 0 2n

.control
set num_threads=1
run
foreach copy $COPIES
  meas tran offset avg v(vin$copy) from=1.8u to=2.6u
  meas tran top max v(vin$copy) from=1.8u to=2.6u
  meas tran bottom min v(vin$copy) from=1.8u to=2.6u
  let spread = top - bottom
  echo "copy $copy $&offset $&spread"
end
.endc
.end
