* =============================================================================
* powerdown.sp          supply current asleep with the clock running
* =============================================================================
* Enable stays low for the whole run while clk toggles at 5 MHz. idd_ua
* counts VDD and the current into ibias, averaged over 10 clock periods
* after the first microsecond. iref_ua is the larger of the currents that
* the two references carry over the same time.

.param vin   = 0.5
.param tstop = 3u
.include $ROOT/spice/sdm.spice
.include $ROOT/benches/sdm_fixture.inc
ven      ens 0 0
vmode    modes 0 {mode*vdd}

.save v(vdd) v(mode) i(vdd) i(vmib) i(vrefp) i(vrefn)
.tran 5n {tstop} 0 20n

.control
run
let itotal = -i(vdd) + i(vmib)
meas tran iavg avg itotal from=1u to=3u
let idd_ua = iavg*1e6
echo "idd_ua = $&idd_ua"

meas tran irefp avg i(vrefp) from=1u to=3u
meas tran irefn avg i(vrefn) from=1u to=3u
let iref_ua = (abs(irefp) + abs(irefn) + abs(abs(irefp) - abs(irefn)))/2*1e6
echo "iref_ua = $&iref_ua"
.endc
.end
