* =============================================================================
* pole_int2.sp          the second integrator's own pole over many cycles
* =============================================================================
* Six copies of the second integrator, clocked by the clock generator with
* its decision held high, so that the DAC takes the same level every cycle.
* Each copy's x1 lies delta above or below that level, so x2 ramps by
* +-delta/2 a cycle, and x2[n+1] = p*x2[n] + delta/2 + c, where c is the
* charge injected into it. Half the difference of a pair's x2, read at
* each fall of ph2, holds p without c. Pair a is loaded as in the loop:
* its comparator is strobed and the resonator's switches sample x2; pair b
* has its comparator held in precharge, and pair c has no resonator
* switching, so that each load's share of p shows.

.include $ROOT/spice/sdm_int2.spice
.include $ROOT/spice/sdm_sampler.spice

.param vin_cm = {(vrefp + vrefn) / 2}
.param vdac   = {vrefp - vrefn}
.param cycles = 24
.param delta  = 0.05
.param ten    = 510n
.param trst   = {ten + 400n}
.param tstop  = {trst + (cycles + 1) * 200n * (1 + mode)}

* -----------------------------------------------------------------------------
* One copy: the integrator, its comparator and the resonator's switches
* -----------------------------------------------------------------------------
.subckt pole_copy x2p x2n vcm vrefp vrefn ibn2 ibp2 strobe
+ ph1 ph1b ph1d ph1db ph2 ph2b gph1d gph1db gph2d gph2db dacp dacpb dacn dacnb
+ rst rstb vdd params: x1 = 0
vinp     inp    0 {vin_cm + x1/2}
vinn     inn    0 {vin_cm - x1/2}
xint2    inp inn x2p x2n vcm vrefp vrefn
+        ph1 ph1b ph1d ph1db ph2 ph2b dacp dacpb dacn dacnb
+        rst rstb ibn2 ibp2 vdd 0 sdm_int2
xcomp    x2p x2n strobe compq compqb vdd 0 sdm_comp
xgbp     bgp x2n  gph1d gph1db vdd 0 sdm_tg
xgvp     bgp vcm  gph2d gph2db vdd 0 sdm_tg
xcgp     vcm bgp  sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02
xgbn     bgn x2p  gph1d gph1db vdd 0 sdm_tg
xgvn     bgn vcm  gph2d gph2db vdd 0 sdm_tg
xcgn     vcm bgn  sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02
.ends pole_copy

* -----------------------------------------------------------------------------
* Supply, references, bias and clocks
* -----------------------------------------------------------------------------
vsupply  vdd        0 {vdd}
vrefp    vrefp      0 {vrefp}
vrefn    vrefn      0 {vrefn}
vlow     low        0 0

iref     bref       0 5u
xmref    bref bref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout    ibias bref vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias    ibias vdd mode_q vrefp vrefn vcm ibn1 ibp1 ibn2 ibp2 vdd 0 sdm_bias
xdn1     ibn1 ibn1 0 0     sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp1     ibp1 ibp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

vclk     clk_src    0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rclk     clk_src    clk 1k
vclken   clk_en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
rclken   clk_en_src clk_en 10k
vmode    mode_src   0 {mode * vdd}
rmode    mode_src   mode_q 10k
rdout    vdd        dout 10k
xclk     clk vdd mode_q clk_en dout clkg ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe
+        dacp dacpb dacn dacnb vdd 0 sdm_clkgen

* reset released 400 ns after the clock starts
vrst     rst        0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)
vrstb    rstb       0 pwl(0 0 {trst} 0 {trst+1n} {vdd})

* -----------------------------------------------------------------------------
* Pairs a (as in the loop), b (comparator not strobed), c (no resonator)
* -----------------------------------------------------------------------------
xap      x2ap x2an vcm vrefp vrefn ibn2 ibp2 strobe ph1 ph1b ph1d ph1db ph2 ph2b
+        ph1d ph1db ph2d ph2db dacp dacpb dacn dacnb rst rstb vdd pole_copy x1={vdac + delta}
xan      x2bp x2bn vcm vrefp vrefn ibn2 ibp2 strobe ph1 ph1b ph1d ph1db ph2 ph2b
+        ph1d ph1db ph2d ph2db dacp dacpb dacn dacnb rst rstb vdd pole_copy x1={vdac - delta}
xbp      x2cp x2cn vcm vrefp vrefn ibn2 ibp2 low ph1 ph1b ph1d ph1db ph2 ph2b
+        ph1d ph1db ph2d ph2db dacp dacpb dacn dacnb rst rstb vdd pole_copy x1={vdac + delta}
xbn      x2dp x2dn vcm vrefp vrefn ibn2 ibp2 low ph1 ph1b ph1d ph1db ph2 ph2b
+        ph1d ph1db ph2d ph2db dacp dacpb dacn dacnb rst rstb vdd pole_copy x1={vdac - delta}
xcp      x2ep x2en vcm vrefp vrefn ibn2 ibp2 strobe ph1 ph1b ph1d ph1db ph2 ph2b
+        low vdd low vdd dacp dacpb dacn dacnb rst rstb vdd pole_copy x1={vdac + delta}
xcn      x2fp x2fn vcm vrefp vrefn ibn2 ibp2 strobe ph1 ph1b ph1d ph1db ph2 ph2b
+        low vdd low vdd dacp dacpb dacn dacnb rst rstb vdd pole_copy x1={vdac - delta}

* Gear integration and a relative tolerance of 1e-4, as in the settling bench
.options method=gear reltol=1e-4 trtol=1 klu
.save v(ph2) v(x2ap) v(x2an) v(x2bp) v(x2bn) v(x2cp) v(x2cn) v(x2dp) v(x2dn)
+ v(x2ep) v(x2en) v(x2fp) v(x2fn)
.csparam tstop = {tstop}
.csparam trst = {trst}
.csparam half = {vdd/2}
.csparam cycles = {cycles}

.control
set num_threads=1
tran 0.5n $&tstop 0 1n
let xa = v(x2ap) - v(x2an)
let xb = v(x2bp) - v(x2bn)
let xc = v(x2cp) - v(x2cn)
let xd = v(x2dp) - v(x2dn)
let xe = v(x2ep) - v(x2en)
let xf = v(x2fp) - v(x2fn)
let n = 1
while n <= cycles
  meas tran t when v(ph2)=$&half fall=$&n td=$&trst
  meas tran a find xa at=$&t
  meas tran b find xb at=$&t
  meas tran c find xc at=$&t
  meas tran d find xd at=$&t
  meas tran e find xe at=$&t
  meas tran f find xf at=$&t
  echo "cycle $&n $&t $&a $&b $&c $&d $&e $&f"
  let n = n + 1
end
.endc
.end
