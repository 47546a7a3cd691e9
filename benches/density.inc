* =============================================================================
* density.inc          256-cycle mean output density for a DC input
* =============================================================================
* The modulator wakes from power-down; the window opens at the first ph2
* rise after dvalid and spans exactly 256 sample periods. dout is read once
* in each of its ph2 phases, at the fall of ph2, where the decision that the
* DAC uses is settled, so the window holds 256 whole decisions. The wake-up
* edges are printed in ns after en, to compare one view or solver setting
* with another.

.param ten   = 0.25u
.param tper  = {200n*(1+mode)}
.param tstop = {ten+4.6u+257*tper}
.include $ROOT/benches/sdm_fixture.inc
ven      ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vmode    modes 0 {mode*vdd}

.save v(vdd) v(en) v(mode) v(dout) v(dvalid) v(xdut.ph1) v(xdut.ph2)
.save v(xdut.rst) v(xdut.clk_en) v(inps) v(inns)
.tran 5n {tstop} 0 20n

.control
run
let half = v(vdd)[0]/2
let vin  = (v(inps)[0]-v(inns)[0])/0.6
let mode = floor(v(mode)[0]/half/2 + 0.5)

* wake-up
meas tran ten when v(en)=$&half rise=1
meas tran tclken when v(xdut.clk_en)=$&half rise=1
meas tran trst when v(xdut.rst)=$&half fall=1
meas tran tvalid when v(dvalid)=$&half rise=1
let clk_en_ns = (tclken - ten)*1e9
let rst_ns    = (trst - ten)*1e9
let valid_us  = (tvalid - ten)*1e6

* window
meas tran twin when v(xdut.ph2)=$&half rise=1 td=$&tvalid
meas tran tlast when v(xdut.ph2)=$&half rise=257 td=$&tvalid
let period_error_ns = ((tlast - twin)/256 - 200e-9*(1 + mode))*1e9
* decisions strobed between the reset's release and the window's first,
* which the model skips
meas tran tdecide when v(xdut.ph1)=$&half rise=1 td=$&trst
let skip = floor((twin - tdecide)/(200e-9*(1 + mode)))

* count of ones
* The 256 reads would print a line each, so their output is dropped; a
* read that finds no edge still reports its failure on stderr.
let ones = 0
let cycle = 1
while cycle le 256
  meas tran decision find v(dout) when v(xdut.ph2)=$&half fall=$&cycle td=$&twin > /dev/null
  let ones  = ones + (decision gt half)
  let cycle = cycle + 1
end
let density = 2*ones/256 - 1
let error   = abs(density - vin)*100

echo "clk_en_ns = $&clk_en_ns"
echo "rst_ns = $&rst_ns"
echo "valid_us = $&valid_us"
echo "ones = $&ones"
echo "skip = $&skip"
echo "density = $&density"
echo "period_error_ns = $&period_error_ns"
echo "density_error_pct = $&error"

* ngspice's counts, for the CI table
rusage all
.endc
