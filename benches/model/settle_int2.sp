* =============================================================================
* settle_int2.sp          second-integrator settling of the loop's steps
* =============================================================================
* Two copies of the second integrator, each with its own bias cell and
* loads, clocked by bench phases whose edges are the clock generator's at
* this corner and mode (from the clkgen deck), through 1 kohm with 1 ns
* edges. The reset holds Ci shorted and the CMFB preset while the input is
* sampled. Cycle a takes x2 from 0 to -0.02 V (x1 = +0.56 V against the same
* DAC level), where the loop's largest steps start. In cycle b x1 steps
* against the opposite DAC level, by the loop's largest x2 step in the full
* copy (step, 0.52 V from the ideal loop at -2 dBFS) and by half of it in the half
* copy, and that phase is held for 1 us. The value at the phase's own end
* against the value after 1 us gives the settling error; the history up to
* the phase's end is that of an unheld clock. The load is the comparator,
* held in precharge, and the resonator's 20 fF with its bottom-plate
* switches.

.include $ROOT/spice/sdm_int2.spice
.include $ROOT/spice/sdm_sampler.spice

.param vin_cm  = {(vrefp + vrefn) / 2}

* x2 moves by Cs/Ci = 0.5 of the step of x1 against the DAC level, so vin_b
* and vin_h give the full and the half step; the model bench sets step.
.param vin_a   = 0.56
.param vin_b   = {step/0.5 - (vrefp - vrefn)}
.param vin_h   = {step/1.0 - (vrefp - vrefn)}
.param start   = 20n
.param cycle_b = {start + period}
.param tend    = {cycle_b + edge_ph2_fall}
.param thold   = {tend + 1u}
.param tstop   = {thold + 2n}

* -----------------------------------------------------------------------------
* Integrator under test, with its bias cell and loads
* -----------------------------------------------------------------------------
.subckt int2_under_test inps inns x2p x2n vrefp vrefn
+ ph1s ph1bs ph1ds ph1dbs ph2s ph2bs dacps dacpbs dacns dacnbs rsts rstbs modes vdd

iref     bref   0 5u
xmref    bref bref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout    ibias bref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ren      vdd    en 1k
rmode    modes  mode_q 1k
xbias    ibias en mode_q vrefp vrefn vcm ibn1 ibp1 ibn2 ibp2 vdd 0 sdm_bias
xdn1     ibn1 ibn1 0 0     sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp1     ibp1 ibp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

rph1     ph1s   ph1   1k
rph1b    ph1bs  ph1b  1k
rph1d    ph1ds  ph1d  1k
rph1db   ph1dbs ph1db 1k
rph2     ph2s   ph2   1k
rph2b    ph2bs  ph2b  1k
rph2d    ph2ds  ph2d  1k
rph2db   ph2dbs ph2db 1k
rdacp    dacps  dacp  1k
rdacpb   dacpbs dacpb 1k
rdacn    dacns  dacn  1k
rdacnb   dacnbs dacnb 1k
rrst     rsts   rst   1k
rrstb    rstbs  rstb  1k
rinp     inps   inp   1k
rinn     inns   inn   1k

xint2    inp inn x2p x2n vcm vrefp vrefn
+        ph1 ph1b ph1d ph1db ph2 ph2b dacp dacpb dacn dacnb
+        rst rstb ibn2 ibp2 vdd 0 sdm_int2

rstrobe  0 strobe 1k
xcomp    x2p x2n strobe compq compqb vdd 0 sdm_comp
xgbp     bgp x2n  ph1d ph1db vdd 0 sdm_tg
xgvp     bgp vcm  ph2d ph2db vdd 0 sdm_tg
xcgp     vcm bgp  sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02
xgbn     bgn x2p  ph1d ph1db vdd 0 sdm_tg
xgvn     bgn vcm  ph2d ph2db vdd 0 sdm_tg
xcgn     vcm bgn  sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02
.ends int2_under_test

* -----------------------------------------------------------------------------
* Supply and references
* -----------------------------------------------------------------------------
vdd      vdd    0 {vdd}
vrefp    vrefp  0 {vrefp}
vrefn    vrefn  0 {vrefn}
vmode    modes  0 {mode*vdd}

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

* dout high in cycle a (dacp), low in cycle b (dacn)
vdacp    dacps  0 pwl(0 0 {start+edge_dac_rise-0.5n} 0 {start+edge_dac_rise+0.5n} {vdd}
+        {start+edge_dac_fall-0.5n} {vdd} {start+edge_dac_fall+0.5n} 0)
vdacpb   dacpbs 0 pwl(0 {vdd} {start+edge_dac_rise-0.5n} {vdd} {start+edge_dac_rise+0.5n} 0
+        {start+edge_dac_fall-0.5n} 0 {start+edge_dac_fall+0.5n} {vdd})
vdacn    dacns  0 pwl(0 0 {cycle_b+edge_dac_rise-0.5n} 0 {cycle_b+edge_dac_rise+0.5n} {vdd})
vdacnb   dacnbs 0 pwl(0 {vdd} {cycle_b+edge_dac_rise-0.5n} {vdd} {cycle_b+edge_dac_rise+0.5n} 0)

* reset released 5 ns before cycle a
vrst     rsts   0 pwl(0 {vdd} {start-5.5n} {vdd} {start-4.5n} 0)
vrstb    rstbs  0 pwl(0 0 {start-5.5n} 0 {start-4.5n} {vdd})

* x1 from the bench, changed in the middle of cycle a's integration phase
.param tswitch = {start + (edge_ph2_rise + edge_ph2_fall)/2}
vinp     inps   0 pwl(0 {vin_cm + vin_a/2} {tswitch} {vin_cm + vin_a/2} {tswitch+1n} {vin_cm + vin_b/2})
vinn     inns   0 pwl(0 {vin_cm - vin_a/2} {tswitch} {vin_cm - vin_a/2} {tswitch+1n} {vin_cm - vin_b/2})
vinhp    inhps  0 pwl(0 {vin_cm + vin_a/2} {tswitch} {vin_cm + vin_a/2} {tswitch+1n} {vin_cm + vin_h/2})
vinhn    inhns  0 pwl(0 {vin_cm - vin_a/2} {tswitch} {vin_cm - vin_a/2} {tswitch+1n} {vin_cm - vin_h/2})

* -----------------------------------------------------------------------------
* Full and half steps
* -----------------------------------------------------------------------------
xfull    inps inns x2p x2n vrefp vrefn
+        ph1s ph1bs ph1ds ph1dbs ph2s ph2bs dacps dacpbs dacns dacnbs rsts rstbs modes vdd
+        int2_under_test
xhalf    inhps inhns x2hp x2hn vrefp vrefn
+        ph1s ph1bs ph1ds ph1dbs ph2s ph2bs dacps dacpbs dacns dacnbs rsts rstbs modes vdd
+        int2_under_test

* Gear integration and a relative tolerance of 1e-4, as in the settling bench
.options method=gear reltol=1e-4 trtol=1 klu
.save v(x2p) v(x2n) v(x2hp) v(x2hn)
.tran 0.5n {tstop} 0 1n
.csparam edge_a_end = {start + edge_ph2_fall}
.csparam edge_b_start = {cycle_b + edge_ph2_rise}
.csparam edge_b_end = {tend}
.csparam edge_b_held = {thold}

.control
set num_threads=1
run
let x2 = v(x2p) - v(x2n)
let x2h = v(x2hp) - v(x2hn)
meas tran x_after_a find x2 at=$&edge_a_end
meas tran x_start find x2 at=$&edge_b_start
meas tran x_end find x2 at=$&edge_b_end
meas tran x_held find x2 at=$&edge_b_held
meas tran xh_start find x2h at=$&edge_b_start
meas tran xh_end find x2h at=$&edge_b_end
meas tran xh_held find x2h at=$&edge_b_held
let settle = abs(x_end - x_held)/abs(x_held - x_start)
let settle_half = abs(xh_end - xh_held)/abs(xh_held - xh_start)
echo "x_after_a_v = $&x_after_a"
echo "x_start_v = $&x_start"
echo "x_end_v = $&x_end"
echo "x_held_v = $&x_held"
echo "settle = $&settle"
echo "xh_start_v = $&xh_start"
echo "xh_end_v = $&xh_end"
echo "xh_held_v = $&xh_held"
echo "settle_half = $&settle_half"
.endc
.end
