* =============================================================================
* wakeup.sp          wake-up from power-down, then 30 samples running
* =============================================================================
* The clock runs from the start with enable low. After dvalid the loop runs
* 30 sample periods on a +0.5 FS input: the common modes at dvalid are
* compared with the mean over the last period, the supply current and the
* sample rate are taken over the 30 periods, and the mean of dout must
* follow the input. vcm, whose divider is open in power-down and which
* starts from vrefp, must be back at its mid-point when the reset ends.

.param ten   = 1.05u
.param vin   = 0.5
.param tper  = {200n*(1+mode)}
.param tstop = {ten+4.6u+31*tper}
.include $ROOT/spice/sdm.spice
.include $ROOT/benches/sdm_fixture.inc
ven      ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vmode    modes 0 {mode*vdd}

.save v(vdd) v(en) v(mode) v(dout) v(dvalid) v(xdut.ph1) v(xdut.ph2)
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(inps) v(inns)
.save v(xdut.vcm) v(xdut.rst) v(vrefp) v(vrefn) i(vdd) i(vmib) i(vrefp) i(vrefn)
.tran 5n {tstop} 0 20n

.control
run
let half = v(vdd)[0]/2
let vin  = (v(inps)[0]-v(inns)[0])/0.6
let mode = floor(v(mode)[0]/half/2 + 0.5)

* wake-up time
meas tran ten when v(en)=$&half rise=1
meas tran tvalid when v(dvalid)=$&half rise=1
let valid_us = (tvalid - ten)*1e6
echo "valid_us = $&valid_us"

* 30 periods from the first ph2 rise after dvalid
meas tran ta when v(xdut.ph2)=$&half rise=1 td=$&tvalid
meas tran tb when v(xdut.ph2)=$&half rise=2 td=$&tvalid
meas tran ty when v(xdut.ph2)=$&half rise=30 td=$&tvalid
meas tran tz when v(xdut.ph2)=$&half rise=31 td=$&tvalid

* common modes, first period against the last
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
meas tran cm1a avg cm1 from=$&ta to=$&tb
meas tran cm1z avg cm1 from=$&ty to=$&tz
meas tran cm2a avg cm2 from=$&ta to=$&tb
meas tran cm2z avg cm2 from=$&ty to=$&tz
let cm1_error_mv = abs(cm1a - cm1z)*1000
let cm2_error_mv = abs(cm2a - cm2z)*1000
echo "cm1_error_mv = $&cm1_error_mv"
echo "cm2_error_mv = $&cm2_error_mv"

* vcm when the reset ends, against the divider's mid-point
meas tran trst when v(xdut.rst)=$&half fall=1 td=$&ten
meas tran vcmrst find v(xdut.vcm) at=$&trst
let vcm_reset_mv = abs(vcmrst - (v(vrefp)[0] + v(vrefn)[0])/2)*1000
echo "vcm_reset_mv = $&vcm_reset_mv"

* supply current, VDD plus the current into ibias
let itotal = -i(vdd) + i(vmib)
meas tran iavg avg itotal from=$&ta to=$&tz
let idd_ua = iavg*1e6
echo "idd_ua = $&idd_ua"

* references, the larger of their two currents
meas tran irefp avg i(vrefp) from=$&ta to=$&tz
meas tran irefn avg i(vrefn) from=$&ta to=$&tz
let iref_ua = (abs(irefp) + abs(irefn) + abs(abs(irefp) - abs(irefn)))/2*1e6
echo "iref_ua = $&iref_ua"

* sample rate and loop activity
let period   = (tz - ta)/30
let expected = 200e-9*(1 + mode)
let rate_error_pct = abs(period/expected - 1)*100
meas tran dmean avg v(dout) from=$&ta to=$&tz
let ones  = floor(dmean/v(vdd)[0]*30 + 0.5)
let dout_error_pct = abs(2*ones/30 - 1 - vin)*100
echo "rate_error_pct = $&rate_error_pct"
echo "dout_error_pct = $&dout_error_pct"

* waveforms for the datasheet's wake-up plot
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(en) v(xdut.rst) v(dvalid) v(dout) v(xdut.vcm) x1 x2 cm1 cm2 itotal

* ngspice's counts, for the CI table
rusage all
.endc
.end
