* =============================================================================
* rewake.sp          enable glitch, sleep and second wake-up while running
* =============================================================================
* The loop wakes, runs, sees a 50 ns low pulse on en, runs again, sleeps
* for 2 us and wakes a second time. dvalid must drop on the pulse, stay low
* through the sleep, and return within 4 us of each rise of en.

.param vin    = 0.5
.param ten    = 0.45u
.param tpulse = 6u
.param tsleep = 11u
.param twake  = 13.05u
.param tstop  = 17.5u
.include $ROOT/spice/sdm.spice
.include $ROOT/benches/sdm_fixture.inc
ven      ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {tpulse} {vdd} {tpulse+1n} 0
+        {tpulse+50n} 0 {tpulse+51n} {vdd} {tsleep} {vdd} {tsleep+1n} 0
+        {twake} 0 {twake+1n} {vdd})
vmode    modes 0 {mode*vdd}

.save v(vdd) v(en) v(dvalid) v(mode)
.tran 5n {tstop} 0 20n

.control
run
let half = v(vdd)[0]/2

* first wake-up
meas tran ten1 when v(en)=$&half rise=1
meas tran tval1 when v(dvalid)=$&half rise=1
let wake_valid_us = (tval1 - ten1)*1e6

* 50 ns glitch: dvalid must fall, then return
meas tran tglitch when v(en)=$&half fall=1
meas tran tdrop when v(dvalid)=$&half fall=1
meas tran ten2 when v(en)=$&half rise=2
meas tran tval2 when v(dvalid)=$&half rise=2
let glitch_drop_ns  = (tdrop - tglitch)*1e9
let glitch_valid_us = (tval2 - ten2)*1e6

* sleep: dvalid low from 50 ns after en falls, then the second wake-up
meas tran tsleep when v(en)=$&half fall=2
meas tran ten3 when v(en)=$&half rise=3
let tasleep = tsleep + 50e-9
meas tran sleep_dvalid_v max v(dvalid) from=$&tasleep to=$&ten3
meas tran tval3 when v(dvalid)=$&half rise=3
meas tran tdrop2 when v(dvalid)=$&half fall=2
let sleep_drop_ns  = (tdrop2 - tsleep)*1e9
let rewake_valid_us = (tval3 - ten3)*1e6

echo "wake_valid_us = $&wake_valid_us"
echo "glitch_drop_ns = $&glitch_drop_ns"
echo "glitch_valid_us = $&glitch_valid_us"
echo "sleep_drop_ns = $&sleep_drop_ns"
echo "sleep_dvalid_v = $&sleep_dvalid_v"
echo "rewake_valid_us = $&rewake_valid_us"

* ngspice's counts, for the CI table
rusage all
.endc
.end
