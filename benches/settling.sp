* =============================================================================
* settling.sp          first-integrator settling in one integration phase
* =============================================================================
* Two copies of int1 with their own bias and clock generator run from the
* same reset. Copy a sees the normal 5 MHz clock; in copy b the measured
* integration phase is held for 1 us. The step is the worst of the plan:
* a +0.5 FS input (the -6 dBFS peak) against the opposite DAC level, taken
* from x1 = -0.15 V to +0.30 V differential. The load is int2's sampling
* branch with its summing nodes on vcm.

.param tclk = 200n
.param trst = 1.15u
.param tmeas = 1.4u
.param tstop = 2.46u

.include $ROOT/spice/sdm_sampler.spice


* supply, references and controls
vdd      vdd    0 {vdd}
vrefp    vrefp  0 {vrefp}
vrefn    vrefn  0 {vrefn}
ven      ens    0 {vdd}
ren      ens    en 1k
vclken   clkens 0 {vdd}
rclken   clkens clk_en 1k
vmodeq   modeqs 0 0
rmodeq   modeqs mode_q 1k
vrst     rsts   0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)
rrst     rsts   rst 1k
vrstb    rstbs  0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrstb    rstbs  rstb 1k
vdout    douts  0 pwl(0 {vdd} {tmeas-50n} {vdd} {tmeas-49n} 0)
rdout    douts  dout 1k

* +0.5 FS input
vinp     inps   0 1.05
vinn     inns   0 0.75
rinp     inps   inp 1k
rinn     inns   inn 1k

* -----------------------------------------------------------------------------
* Clocks: b holds the measured phase for 1 us
* -----------------------------------------------------------------------------
vclka    clkas  0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclka    clkas  clka 1k
vclkb    clkbs  0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0
+        300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 600n {vdd} 601n 0
+        700n 0 701n {vdd} 800n {vdd} 801n 0 900n 0 901n {vdd} 1000n {vdd} 1001n 0
+        1100n 0 1101n {vdd} 1200n {vdd} 1201n 0 1300n 0 1301n {vdd} 1400n {vdd} 1401n 0
+        2400n 0 2401n {vdd} 2500n {vdd})
rclkb    clkbs  clkb 1k

* -----------------------------------------------------------------------------
* Two copies of int1 with bias, clock generator and next-stage load
* -----------------------------------------------------------------------------
.subckt settle_copy clk en mode_q clk_en rst rstb dout inp inn vcm vrefp vrefn
+ x1p x1n ph2 vdd vss
vbench   vbench 0 {vdd}
iref     bref   0 5u
xmref    bref bref vbench vbench sky130_fd_pr__pfet_01v8 l=2 w=4
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout    ibias bref vbench vbench sky130_fd_pr__pfet_01v8 l=2 w=4
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias    ibias en mode_q vrefp vrefn vcm ibn1 ibp1 ibn2 ibp2 vdd vss sdm_bias
xclk     clk en mode_q clk_en dout clkg ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+        strobe dacp dacpb dacn dacnb vdd vss sdm_clkgen
xint1    inp inn vcm vcm x1p x1n vcm vrefp vrefn
+        ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb
+        rst rstb ibn1 ibp1 vdd vss sdm_int1
xload    x1p x1n vcm vcm vcm vrefp vrefn ph1 ph1b ph1d ph1db ph2 ph2b
+        dacp dacpb dacn dacnb vdd vss sdm_sampler
* the second OTA's bias legs, loaded by kit diodes as in int2
xdn      ibn2 ibn2 vss vss sky130_fd_pr__nfet_01v8 l=1 w=4
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp      ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8
+        ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends settle_copy

xa       clka en mode_q clk_en rst rstb dout inp inn vcma vrefp vrefn
+        x1pa x1na ph2a vdd 0 settle_copy
xb       clkb en mode_q clk_en rst rstb dout inp inn vcmb vrefp vrefn
+        x1pb x1nb ph2b vdd 0 settle_copy

* The figure is a few hundredths of a percent, so the run is held to a
* relative tolerance of 1e-4 with Gear integration.
.options method=gear reltol=1e-4 trtol=1 klu
.save v(vdd) v(x1pa) v(x1na) v(x1pb) v(x1nb) v(ph2a) v(ph2b)
.tran 0.5n {tstop} 0 1n

.control
run
let half = v(vdd)[0]/2
let x1a = v(x1pa) - v(x1na)
let x1b = v(x1pb) - v(x1nb)

* end of the measured phase in each copy
meas tran tenda when v(ph2a)=$&half fall=1 td=1.45u
meas tran tendb when v(ph2b)=$&half fall=1 td=2.3u
meas tran tstart when v(ph2b)=$&half rise=1 td=1.3u
meas tran xend_a find x1a at=$&tenda
meas tran xend_b find x1b at=$&tendb
meas tran xstart find x1b at=$&tstart

let step_v = xend_b - xstart
let error_pct = abs(xend_a - xend_b)/abs(step_v)*100
echo "step_v = $&step_v"
echo "error_pct = $&error_pct"

* ngspice's counts, for the CI table
rusage all
.endc
.end
