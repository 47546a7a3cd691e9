* =============================================================================
* comp_offset.sp          comparator offset from a slow input ramp
* =============================================================================
* Strobed every 100 ns. The differential input ramps from -30 mV to +30 mV and
* back, 0.5 mV per decision; the mean of the two trip points is the offset and
* their difference the hysteresis, each to 0.5 mV.

.param vcm = {(vrefp + vrefn) / 2}
.param vh = {vdd / 2}

vsupply vdd 0 {vdd}
vground vss 0 0
vdriver vdd_drv 0 {vdd}

* strobe driver
vstrobe strobe_in 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rstrobe strobe_in strobe_gate 1k
Xdrvp clkc strobe_gate vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Xdrvn clkc strobe_gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1

vdiff din 0 pwl(0 -0.03 6u 0.03 12u -0.03)
bp inp_src 0 v = {vcm} + v(din) / 2
bn inn_src 0 v = {vcm} - v(din) / 2
rinp inp_src inp 5k
rinn inn_src inn 5k

Xdut inp inn clkc outp outn vdd vss sdm_comp

.save v(din) v(outp) v(outn)
.tran 0.1n 12u

* The first decisions after the operating point can fall either way at the
* fast corners, so the upward trip is looked for after 0.5 us (-27.5 mV).
.meas tran vup find v(din) when v(outp)=vh rise=1 td=0.5u
.meas tran vdown find v(din) when v(outn)=vh rise=1 td=6u
.meas tran offset_mv param='(vup + vdown) / 2 * 1000'
.meas tran hysteresis_mv param='(vup - vdown) * 1000'

.end
