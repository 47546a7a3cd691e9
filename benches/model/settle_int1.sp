* =============================================================================
* settle_int1.sp          first-integrator settling of its largest step
* =============================================================================
* The extracted integrator with its bias cell, clocked by bench phases whose
* edges are the clock generator's at this corner and mode (from the clkgen
* deck), through 1 kohm with 1 ns edges. The reset holds Ci shorted and the
* CMFB preset while the input is sampled. In cycle a the +0.5 FS input is
* integrated against the same DAC level (x1 to -0.15 V); in cycle b against
* the opposite one (x1 to +0.30 V), and that phase is held for 1 us. The value
* at the phase's own end against the value after 1 us gives the settling
* error; the history up to the phase's end is that of an unheld clock.
* The load is int2's sampling branch with its summing nodes on vcm.

.include $ROOT/spice/sdm_sampler.spice

.param vin_cm  = {(vrefp + vrefn) / 2}
.param vin     = 0.3
.param start   = 20n
.param cycle_b = {start + period}
.param tend    = {cycle_b + edge_ph2_fall}
.param thold   = {tend + 1u}
.param tstop   = {thold + 2n}

* -----------------------------------------------------------------------------
* Supply, references, bias
* -----------------------------------------------------------------------------
vdd      vdd    0 {vdd}
vrefp    vrefp  0 {vrefp}
vrefn    vrefn  0 {vrefn}

iref     bref   0 5u
xmref    bref bref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout    ibias bref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ven      ens    0 {vdd}
ren      ens    en 1k
vmode    modes  0 {mode*vdd}
rmode    modes  mode_q 1k
xbias    ibias en mode_q vrefp vrefn vcm ibn1 ibp1 ibn2 ibp2 vdd 0 sdm_bias
xdn2     ibn2 ibn2 0 0     sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2     ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Phases: sampling through the reset, then cycles a and b
* -----------------------------------------------------------------------------
vph1     ph1s   0 pwl(0 {vdd} {start+edge_ph1_fall-0.5n} {vdd} {start+edge_ph1_fall+0.5n} 0
+        {cycle_b-0.5n} 0 {cycle_b+0.5n} {vdd}
+        {cycle_b+edge_ph1_fall-0.5n} {vdd} {cycle_b+edge_ph1_fall+0.5n} 0)
vph1b    ph1bs  0 pwl(0 0 {start+edge_ph1_fall-0.5n} 0 {start+edge_ph1_fall+0.5n} {vdd}
+        {cycle_b-0.5n} {vdd} {cycle_b+0.5n} 0
+        {cycle_b+edge_ph1_fall-0.5n} 0 {cycle_b+edge_ph1_fall+0.5n} {vdd})
vph1d    ph1ds  0 pwl(0 {vdd} {start+edge_ph1d_fall-0.5n} {vdd} {start+edge_ph1d_fall+0.5n} 0
+        {cycle_b+edge_ph1d_rise-0.5n} 0 {cycle_b+edge_ph1d_rise+0.5n} {vdd}
+        {cycle_b+edge_ph1d_fall-0.5n} {vdd} {cycle_b+edge_ph1d_fall+0.5n} 0)
vph1db   ph1dbs 0 pwl(0 0 {start+edge_ph1d_fall-0.5n} 0 {start+edge_ph1d_fall+0.5n} {vdd}
+        {cycle_b+edge_ph1d_rise-0.5n} {vdd} {cycle_b+edge_ph1d_rise+0.5n} 0
+        {cycle_b+edge_ph1d_fall-0.5n} 0 {cycle_b+edge_ph1d_fall+0.5n} {vdd})
vph2     ph2s   0 pwl(0 0 {start+edge_ph2_rise-0.5n} 0 {start+edge_ph2_rise+0.5n} {vdd}
+        {start+edge_ph2_fall-0.5n} {vdd} {start+edge_ph2_fall+0.5n} 0
+        {cycle_b+edge_ph2_rise-0.5n} 0 {cycle_b+edge_ph2_rise+0.5n} {vdd})
vph2b    ph2bs  0 pwl(0 {vdd} {start+edge_ph2_rise-0.5n} {vdd} {start+edge_ph2_rise+0.5n} 0
+        {start+edge_ph2_fall-0.5n} 0 {start+edge_ph2_fall+0.5n} {vdd}
+        {cycle_b+edge_ph2_rise-0.5n} {vdd} {cycle_b+edge_ph2_rise+0.5n} 0)
vph2d    ph2ds  0 pwl(0 0 {start+edge_ph2d_rise-0.5n} 0 {start+edge_ph2d_rise+0.5n} {vdd}
+        {start+edge_ph2d_fall-0.5n} {vdd} {start+edge_ph2d_fall+0.5n} 0
+        {cycle_b+edge_ph2d_rise-0.5n} 0 {cycle_b+edge_ph2d_rise+0.5n} {vdd})
vph2db   ph2dbs 0 pwl(0 {vdd} {start+edge_ph2d_rise-0.5n} {vdd} {start+edge_ph2d_rise+0.5n} 0
+        {start+edge_ph2d_fall-0.5n} 0 {start+edge_ph2d_fall+0.5n} {vdd}
+        {cycle_b+edge_ph2d_rise-0.5n} {vdd} {cycle_b+edge_ph2d_rise+0.5n} 0)
rph1     ph1s   ph1   1k
rph1b    ph1bs  ph1b  1k
rph1d    ph1ds  ph1d  1k
rph1db   ph1dbs ph1db 1k
rph2     ph2s   ph2   1k
rph2b    ph2bs  ph2b  1k
rph2d    ph2ds  ph2d  1k
rph2db   ph2dbs ph2db 1k

* dout high in cycle a (dacp), low in cycle b (dacn)
vdacp    dacps  0 pwl(0 0 {start+edge_dac_rise-0.5n} 0 {start+edge_dac_rise+0.5n} {vdd}
+        {start+edge_dac_fall-0.5n} {vdd} {start+edge_dac_fall+0.5n} 0)
vdacpb   dacpbs 0 pwl(0 {vdd} {start+edge_dac_rise-0.5n} {vdd} {start+edge_dac_rise+0.5n} 0
+        {start+edge_dac_fall-0.5n} 0 {start+edge_dac_fall+0.5n} {vdd})
vdacn    dacns  0 pwl(0 0 {cycle_b+edge_dac_rise-0.5n} 0 {cycle_b+edge_dac_rise+0.5n} {vdd})
vdacnb   dacnbs 0 pwl(0 {vdd} {cycle_b+edge_dac_rise-0.5n} {vdd} {cycle_b+edge_dac_rise+0.5n} 0)
rdacp    dacps  dacp  1k
rdacpb   dacpbs dacpb 1k
rdacn    dacns  dacn  1k
rdacnb   dacnbs dacnb 1k

* reset released 5 ns before cycle a
vrst     rsts   0 pwl(0 {vdd} {start-5.5n} {vdd} {start-4.5n} 0)
vrstb    rstbs  0 pwl(0 0 {start-5.5n} 0 {start-4.5n} {vdd})
rrst     rsts   rst  1k
rrstb    rstbs  rstb 1k

* +0.5 FS input
vinp     inps   0 {vin_cm + vin/2}
vinn     inns   0 {vin_cm - vin/2}
rinp     inps   inp 1k
rinn     inns   inn 1k

* -----------------------------------------------------------------------------
* Integrator and load
* -----------------------------------------------------------------------------
xint1    inp inn vcm vcm x1p x1n vcm vrefp vrefn
+        ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb
+        rst rstb ibn1 ibp1 vdd 0 sdm_int1
xload    x1p x1n vcm vcm vcm vrefp vrefn ph1 ph1b ph1d ph1db ph2 ph2b
+        dacp dacpb dacn dacnb vdd 0 sdm_sampler

* The error is a few hundredths of a percent, so the run is held to a
* relative tolerance of 1e-4 with Gear integration, as in the settling bench.
.options method=gear reltol=1e-4 trtol=1 klu
.save v(x1p) v(x1n)
.tran 0.5n {tstop} 0 1n
.csparam edge_a_end = {start + edge_ph2_fall}
.csparam edge_b_start = {cycle_b + edge_ph2_rise}
.csparam edge_b_end = {tend}
.csparam edge_b_held = {thold}

.control
set num_threads=1
run
let x1 = v(x1p) - v(x1n)
meas tran x_after_a find x1 at=$&edge_a_end
meas tran x_start find x1 at=$&edge_b_start
meas tran x_end find x1 at=$&edge_b_end
meas tran x_held find x1 at=$&edge_b_held
let settle = abs(x_end - x_held)/abs(x_held - x_start)
echo "x_after_a_v = $&x_after_a"
echo "x_start_v = $&x_start"
echo "x_end_v = $&x_end"
echo "x_held_v = $&x_held"
echo "settle = $&settle"
.endc
.end
