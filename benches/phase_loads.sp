* =============================================================================
* phase_loads.sp          the load that each clock line drives
* =============================================================================
* The two integrators (the first as extracted), the comparator, the bias
* cell and the top level's wire estimates, with every clock line driven by
* an ideal source with 1 ns edges in the clock generator's timing at
* 5 MS/s. dout is held high, so dacp pulses with ph2d and dacn stays low,
* and the n lines load as the p lines do. A line's load is the charge that
* it takes on its rising edge, divided by vdd. It runs by make phase-loads
* and is not a row of the sign-off.

.param tclk = 200n
.param tr   = 1n
.param lag  = 3n
.param gap  = 2n
.param t1   = {tclk/2 - lag - gap - tr}
.param tst  = 1u
.param tend = 1.25u
.include $ROOT/spice/sdm_sampler.spice
.include $ROOT/spice/sdm_int2.spice

vdd      vdd    0 {vdd}
vrefp    vrefp  0 {vrefp}
vrefn    vrefn  0 {vrefn}
ven      en     0 {vdd}
vmodeq   mode_q 0 0
vrst     rst    0 0
vrstb    rstb   0 {vdd}
iref     vdd    ibias 5u
vinp     inp    0 1.05
vinn     inn    0 0.75

* ph1 rises at 0, ph1d 3 ns later; ph2 rises 2 ns after ph1d falls
vph1    s_ph1   0 pulse(0 {vdd} 0 {tr} {tr} {t1} {tclk})
vph1d   s_ph1d  0 pulse(0 {vdd} {lag} {tr} {tr} {t1} {tclk})
vph2    s_ph2   0 pulse(0 {vdd} {tclk/2} {tr} {tr} {t1} {tclk})
vph2d   s_ph2d  0 pulse(0 {vdd} {tclk/2+lag} {tr} {tr} {t1} {tclk})
vph1b   s_ph1b  0 pulse({vdd} 0 0 {tr} {tr} {t1} {tclk})
vph1db  s_ph1db 0 pulse({vdd} 0 {lag} {tr} {tr} {t1} {tclk})
vph2b   s_ph2b  0 pulse({vdd} 0 {tclk/2} {tr} {tr} {t1} {tclk})
vph2db  s_ph2db 0 pulse({vdd} 0 {tclk/2+lag} {tr} {tr} {t1} {tclk})
vdacp   s_dacp  0 pulse(0 {vdd} {tclk/2+lag+1n} {tr} {tr} {t1} {tclk})
vdacpb  s_dacpb 0 pulse({vdd} 0 {tclk/2+lag+1n} {tr} {tr} {t1} {tclk})
vdacn   s_dacn  0 0
vdacnb  s_dacnb 0 {vdd}
vstb    s_stb   0 pulse(0 {vdd} 0.3n {tr} {tr} {t1} {tclk})

* one ammeter a line
vmph1    s_ph1   ph1   0
vmph1b   s_ph1b  ph1b  0
vmph1d   s_ph1d  ph1d  0
vmph1db  s_ph1db ph1db 0
vmph2    s_ph2   ph2   0
vmph2b   s_ph2b  ph2b  0
vmph2d   s_ph2d  ph2d  0
vmph2db  s_ph2db ph2db 0
vmdacp   s_dacp  dacp  0
vmdacpb  s_dacpb dacpb 0
vmdacn   s_dacn  dacn  0
vmdacnb  s_dacnb dacnb 0
vmstb    s_stb   strobe 0

* the modulator's loop without its clock generator and sequencer
xbias    ibias en mode_q vrefp vrefn vcm ibn1 ibp1 ibn2 ibp2 vdd 0 sdm_bias
xint1    inp inn x2p x2n x1p x1n vcm vrefp vrefn
+        ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db dacp dacpb dacn dacnb
+        rst rstb ibn1 ibp1 vdd 0 sdm_int1
xint2    x1p x1n x2p x2n vcm vrefp vrefn
+        ph1 ph1b ph1d ph1db ph2 ph2b dacp dacpb dacn dacnb
+        rst rstb ibn2 ibp2 vdd 0 sdm_int2
xcomp    x2p x2n strobe dout doutb vdd 0 sdm_comp

* the top level's wire estimates on the clock lines (spice/sdm.spice)
cwph1    ph1    0 30f
cwph1b   ph1b   0 30f
cwph1d   ph1d   0 30f
cwph1db  ph1db  0 30f
cwph2    ph2    0 30f
cwph2b   ph2b   0 30f
cwph2d   ph2d   0 30f
cwph2db  ph2db  0 30f
cwdacp   dacp   0 30f
cwdacpb  dacpb  0 30f
cwdacn   dacn   0 30f
cwdacnb  dacnb  0 30f

.options reltol=1e-3
.save i(vmph1) i(vmph1b) i(vmph1d) i(vmph1db) i(vmph2) i(vmph2b) i(vmph2d) i(vmph2db)
+ i(vmdacp) i(vmdacpb) i(vmstb)
.tran 0.1n {tend} 0 0.5n

* the charge that each line takes on its rising edge, in the 10 ns from
* 0.5 ns before it, as a capacitance C = Q / vdd; a complement rises at
* the end of its phase
.meas tran q_ph1 integ i(vmph1) from={tst-0.5n} to={tst+9.5n}
.meas tran q_ph1d integ i(vmph1d) from={tst+lag-0.5n} to={tst+lag+9.5n}
.meas tran q_ph2 integ i(vmph2) from={tst+tclk/2-0.5n} to={tst+tclk/2+9.5n}
.meas tran q_ph2d integ i(vmph2d) from={tst+tclk/2+lag-0.5n} to={tst+tclk/2+lag+9.5n}
.meas tran q_dacp integ i(vmdacp) from={tst+tclk/2+lag+1n-0.5n} to={tst+tclk/2+lag+1n+9.5n}
.meas tran q_ph1b integ i(vmph1b) from={tst+t1+tr-0.5n} to={tst+t1+tr+9.5n}
.meas tran q_ph1db integ i(vmph1db) from={tst+lag+t1+tr-0.5n} to={tst+lag+t1+tr+9.5n}
.meas tran q_ph2b integ i(vmph2b) from={tst+tclk/2+t1+tr-0.5n} to={tst+tclk/2+t1+tr+9.5n}
.meas tran q_ph2db integ i(vmph2db) from={tst+tclk/2+lag+t1+tr-0.5n} to={tst+tclk/2+lag+t1+tr+9.5n}
.meas tran q_dacpb integ i(vmdacpb) from={tst+tclk/2+lag+1n+t1+tr-0.5n} to={tst+tclk/2+lag+1n+t1+tr+9.5n}
.meas tran q_stb integ i(vmstb) from={tst-0.2n} to={tst+9.8n}
.meas tran c_ph1_ff param='q_ph1 / vdd * 1e15'
.meas tran c_ph1d_ff param='q_ph1d / vdd * 1e15'
.meas tran c_ph2_ff param='q_ph2 / vdd * 1e15'
.meas tran c_ph2d_ff param='q_ph2d / vdd * 1e15'
.meas tran c_dacp_ff param='q_dacp / vdd * 1e15'
.meas tran c_ph1b_ff param='q_ph1b / vdd * 1e15'
.meas tran c_ph1db_ff param='q_ph1db / vdd * 1e15'
.meas tran c_ph2b_ff param='q_ph2b / vdd * 1e15'
.meas tran c_ph2db_ff param='q_ph2db / vdd * 1e15'
.meas tran c_dacpb_ff param='q_dacpb / vdd * 1e15'
.meas tran c_strobe_ff param='q_stb / vdd * 1e15'

.end
