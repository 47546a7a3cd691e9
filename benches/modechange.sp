* =============================================================================
* modechange.sp          mode toggled while the modulator runs
* =============================================================================
* The modulator wakes in the mode that the param mode gives, runs, and the
* mode pin is toggled at 6 us and back at 12 us. The deck prints the
* shortest ph1 and ph2 pulse after the clocks start (a runt would show
* here) and the time from each mode edge to dvalid's return. It runs by
* make mode-change and is not a row of the sign-off.

.param vin   = 0.5
.param ten   = 0.45u
.param tm1   = 6u
.param tm2   = 12u
.param tstop = 17.5u
.include $ROOT/spice/sdm.spice
.include $ROOT/benches/sdm_fixture.inc
ven      ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vmode    modes 0 pwl(0 {mode*vdd} {tm1} {mode*vdd} {tm1+1n} {(1-mode)*vdd}
+        {tm2} {(1-mode)*vdd} {tm2+1n} {mode*vdd})

.save v(vdd) v(en) v(mode) v(dvalid) v(xdut.ph1) v(xdut.ph2)
.tran 5n {tstop} 0 20n

.control
run
let half = v(vdd)[0]/2
meas tran tclk when v(xdut.ph2)=$&half rise=1
let tend = 17.3e-6

* shortest pulse of each phase
let minw1 = 1
let minw2 = 1
let t = tclk
while t < tend
  meas tran r1 when v(xdut.ph1)=$&half rise=1 td=$&t
  meas tran f1 when v(xdut.ph1)=$&half fall=1 td=$&r1
  meas tran r2 when v(xdut.ph2)=$&half rise=1 td=$&f1
  meas tran f2 when v(xdut.ph2)=$&half fall=1 td=$&r2
  if f1 - r1 < minw1
    let minw1 = f1 - r1
  end
  if f2 - r2 < minw2
    let minw2 = f2 - r2
  end
  let t = f2
end
let min_ph1_ns = minw1*1e9
let min_ph2_ns = minw2*1e9

* dvalid after each mode edge
meas tran tm1 when v(mode)=$&half cross=1
meas tran tm2 when v(mode)=$&half cross=2
meas tran tdrop1 when v(dvalid)=$&half fall=1 td=$&tm1
meas tran tback1 when v(dvalid)=$&half rise=1 td=$&tm1
meas tran tdrop2 when v(dvalid)=$&half fall=1 td=$&tm2
meas tran tback2 when v(dvalid)=$&half rise=1 td=$&tm2
let drop1_ns = (tdrop1 - tm1)*1e9
let back1_us = (tback1 - tm1)*1e6
let drop2_ns = (tdrop2 - tm2)*1e9
let back2_us = (tback2 - tm2)*1e6

echo "min_ph1_ns = $&min_ph1_ns"
echo "min_ph2_ns = $&min_ph2_ns"
echo "drop1_ns = $&drop1_ns"
echo "back1_us = $&back1_us"
echo "drop2_ns = $&drop2_ns"
echo "back2_us = $&back2_us"
.endc
.end
