* =============================================================================
* clkgen.sp          clock generator edges for the settling decks
* =============================================================================
* The stimulus and loads of the clkgen bench, with dout held high so that
* dacp follows ph2d. Phase 1 starts at the clk rise of 700 ns, or at once at
* 5 MS/s, and every 400 ns from 700 ns in both modes, so the period that
* starts near 1100 ns is measured. Every edge is its time at half supply
* after that phase 1 rise.

.param vcm = {(vrefp + vrefn) / 2}

vsupply  vdd        0 {vdd}
vground  vss        0 0
vcommon  vcm        0 {vcm}

vclk     clk_src    0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rclk     clk_src    clk 1k
ven      en_src     0 {vdd}
ren      en_src     en 10k
vclken   clk_en_src 0 pwl(0 0 510n 0 511n {vdd})
rclken   clk_en_src clk_en 10k
vmode    mode_src   0 {mode * vdd}
rmode    mode_src   mode_q 10k
vdout    dout_src   0 {vdd}
rdout    dout_src   dout 10k

xdut     clk en mode_q clk_en dout clkg ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe
+        dacp dacpb dacn dacnb vdd vss sdm_clkgen

* the counted loads of the clock lines and clkg, and a comparator on the strobe
xcomp    vcm vcm strobe compq compqb vdd vss sdm_comp
.include $ROOT/benches/clkgen_loads.inc

.save v(vdd) v(ph1) v(ph1d) v(ph2) v(ph2d) v(dacp)
.csparam tstop = {1.15u + 200n*(1 + mode)}

.control
set num_threads=1
tran 1n $&tstop
let half = v(vdd)[0]/2
meas tran start when v(ph1)=$&half rise=1 td=1050n
meas tran ph1_fall when v(ph1)=$&half fall=1 td=$&start
meas tran ph1d_rise when v(ph1d)=$&half rise=1 td=$&start
meas tran ph1d_fall when v(ph1d)=$&half fall=1 td=$&ph1d_rise
meas tran ph2_rise when v(ph2)=$&half rise=1 td=$&ph1d_fall
meas tran ph2_fall when v(ph2)=$&half fall=1 td=$&ph2_rise
meas tran ph2d_rise when v(ph2d)=$&half rise=1 td=$&ph2_rise
meas tran ph2d_fall when v(ph2d)=$&half fall=1 td=$&ph2d_rise
meas tran dac_rise when v(dacp)=$&half rise=1 td=$&ph2_rise
meas tran dac_fall when v(dacp)=$&half fall=1 td=$&dac_rise
meas tran next when v(ph1)=$&half rise=1 td=$&ph2_fall
let period = next - start
let edge_ph1_fall = ph1_fall - start
let edge_ph1d_rise = ph1d_rise - start
let edge_ph1d_fall = ph1d_fall - start
let edge_ph2_rise = ph2_rise - start
let edge_ph2_fall = ph2_fall - start
let edge_ph2d_rise = ph2d_rise - start
let edge_ph2d_fall = ph2d_fall - start
let edge_dac_rise = dac_rise - start
let edge_dac_fall = dac_fall - start
echo "period = $&period"
echo "edge_ph1_fall = $&edge_ph1_fall"
echo "edge_ph1d_rise = $&edge_ph1d_rise"
echo "edge_ph1d_fall = $&edge_ph1d_fall"
echo "edge_ph2_rise = $&edge_ph2_rise"
echo "edge_ph2_fall = $&edge_ph2_fall"
echo "edge_ph2d_rise = $&edge_ph2d_rise"
echo "edge_ph2d_fall = $&edge_ph2d_fall"
echo "edge_dac_rise = $&edge_dac_rise"
echo "edge_dac_fall = $&edge_dac_fall"
.endc
.end
