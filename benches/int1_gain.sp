* =============================================================================
* int1_gain.sp          charge gain of the first integrator
* =============================================================================
* The integrator alone, clocked at 5 MS/s from bench phases, with x2 held
* at vcm so that the resonator adds nothing. After the reset it integrates
* +0.5 FS and then -0.5 FS against the same DAC level; the difference of
* the two output steps over the input difference is Cs/Ci.

.param tclk = 200n
.param trst = 998n
.param vcm  = {(vrefp + vrefn) / 2}

* supply, references and bias
vdd      vdd    0 {vdd}
vrefp    vrefp  0 {vrefp}
vrefn    vrefn  0 {vrefn}
vvcm     vcms   0 {vcm}
rvcm     vcms   vcm 1k
cvcm     vcm    0 3.3p
iibn     vdd    ibn 5u
iibp     ibp    0   5u

* -----------------------------------------------------------------------------
* Phases through 1 kohm, 1 ns edges
* -----------------------------------------------------------------------------
* ph1 high 1 to 95 ns, ph2 101 to 195 ns, each delayed copy 3 ns later.
vph1     ph1s   0 pulse(0 {vdd} 0n   1n 1n 94n {tclk})
vph1b    ph1bs  0 pulse({vdd} 0 0n   1n 1n 94n {tclk})
vph1d    ph1ds  0 pulse(0 {vdd} 3n   1n 1n 94n {tclk})
vph1db   ph1dbs 0 pulse({vdd} 0 3n   1n 1n 94n {tclk})
vph2     ph2s   0 pulse(0 {vdd} 100n 1n 1n 94n {tclk})
vph2b    ph2bs  0 pulse({vdd} 0 100n 1n 1n 94n {tclk})
vph2d    ph2ds  0 pulse(0 {vdd} 103n 1n 1n 94n {tclk})
vph2db   ph2dbs 0 pulse({vdd} 0 103n 1n 1n 94n {tclk})
rph1     ph1s   ph1   1k
rph1b    ph1bs  ph1b  1k
rph1d    ph1ds  ph1d  1k
rph1db   ph1dbs ph1db 1k
rph2     ph2s   ph2   1k
rph2b    ph2bs  ph2b  1k
rph2d    ph2ds  ph2d  1k
rph2db   ph2dbs ph2db 1k

* dout held high: the DAC takes vrefp on the p side in every ph2d
rdacp    ph2d   dacp  1k
rdacpb   ph2db  dacpb 1k
vdacn    dacn   0 0
vdacnb   dacnb  0 {vdd}

* reset released between a ph2 and the next ph1
vrst     rsts   0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)
vrstb    rstbs  0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst     rsts   rst  1k
rrstb    rstbs  rstb 1k

* +0.5 FS for the first sample, -0.5 FS for the second
vinp     inps   0 pwl(0 {vcm+0.15} 1150n {vcm+0.15} 1151n {vcm-0.15})
vinn     inns   0 pwl(0 {vcm-0.15} 1150n {vcm-0.15} 1151n {vcm+0.15})
rinp     inps   inp 1k
rinn     inns   inn 1k
vx2p     x2p    vcm 0
vx2n     x2n    vcm 0

* -----------------------------------------------------------------------------
* Integrator, loaded by the second integrator's sampling capacitors
* -----------------------------------------------------------------------------
xdut     inp inn x2p x2n outp outn vcm vrefp vrefn
+        ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb
+        rst rstb ibn ibp vdd 0 sdm_int1
xlp      outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xln      outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.options reltol=1e-4
.save v(outp) v(outn) v(inps) v(inns)
.tran 0.5n 1.4u

.control
run
let x1 = v(outp) - v(outn)
meas tran x0 find x1 at=1000n
meas tran xa find x1 at=1194n
meas tran xb find x1 at=1394n
let gain = abs(((xa - x0) - (xb - xa))/0.6)
echo "gain = $&gain"
.endc
.end
