* =============================================================================
* clkgen.sp          clock generator phases, non-overlap and current
* =============================================================================
* clk_en rises 10 ns after the clk rise of 500 ns, as the sequencer's
* flip-flop drives it. Phase 1 then starts at once at 5 MS/s and at the clk
* rise of 700 ns at 2.5 MS/s, and every 400 ns from 700 ns it starts in both
* modes, so the measures start in the middle of the phase 1 at 1900 ns.
* dout comes from the comparator, strobed by the cell and fed a 1.3 MHz sine.

.param mode = 0
.param vcm = {(vrefp + vrefn) / 2}

vsupply vdd 0 {vdd}
vcomp vdd_comp 0 {vdd}
vground vss 0 0
vcommon vcm 0 {vcm}

vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src en 10k
vclken clk_en_src 0 pwl(0 0 510n 0 511n {vdd})
rclken clk_en_src clk_en 10k
vmode mode_src 0 {mode * vdd}
rmode mode_src mode_q 10k

Xdut clk en mode_q clk_en dout clkg ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe
+ dacp dacpb dacn dacnb vdd vss sdm_clkgen

* comparator as the strobe load and the source of dout
vdiff din 0 sin(0 0.1 1.3Meg)
bp inp 0 v = {vcm} + v(din) / 2
bn inn 0 v = {vcm} - v(din) / 2
Xcomp inp inn strobe dout doutn vdd_comp vss sdm_comp

* the counted loads of the clock lines and clkg
.include $ROOT/benches/clkgen_loads.inc

* Fine steps from 0.5 ns before each clk rise to 10 ns after it, so that the
* 0.2 ns step does not set the measured periods. The PWL source only places
* breakpoints, and the control section writes its corners.
vfine fine 0 pwl(0 0 1 0)
rfine fine 0 1meg

.save v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db) v(strobe) v(dacp) v(dacn)
+ v(dacpb) v(dacnb) v(dout) v(vdd) v(mode_src) i(vsupply)
.tran 0.2n {3600n + mode * 400n}

.control
let tstep = 20e-12
let first = 2099.5e-9
let points = 526
let windows = 10
let count = points * windows
let corners = vector(2 * count + 4)
let j = 0
while j < count
  let window = floor(j / points)
  let corners[2 * j + 2] = first + window * 200e-9 + (j - window * points) * tstep
  let j = j + 1
end
let corners[2 * count + 2] = 1
alter @vfine[pwl] = corners
run

let vdd  = v(vdd)[0]
let vh   = vdd / 2
let mode = floor(v(mode_src)[0] / vdd + 0.5)
let nominal = 200 * (1 + mode)

* edges in the window
meas tran t_ph1_r when v(ph1)=$&vh rise=1 td=1950n
meas tran t_ph1_f when v(ph1)=$&vh fall=1 td=1950n
meas tran t_ph1b_f when v(ph1b)=$&vh fall=1 td=1950n
meas tran t_ph1d_r when v(ph1d)=$&vh rise=1 td=1950n
meas tran t_ph1d_f when v(ph1d)=$&vh fall=1 td=1950n
meas tran t_ph1db_r when v(ph1db)=$&vh rise=1 td=1950n
meas tran t_ph2_r when v(ph2)=$&vh rise=1 td=1950n
meas tran t_ph2_f when v(ph2)=$&vh fall=1 td=1950n
meas tran t_ph2b_f when v(ph2b)=$&vh fall=1 td=1950n
meas tran t_ph2d_r when v(ph2d)=$&vh rise=1 td=1950n
meas tran t_ph2d_f when v(ph2d)=$&vh fall=1 td=1950n
meas tran t_ph2db_r when v(ph2db)=$&vh rise=1 td=1950n
meas tran t_stb_r when v(strobe)=$&vh rise=1 td=1950n
let dac_sum = v(dacp) + v(dacn)
meas tran t_dac_r when dac_sum=$&vh rise=1 td=1950n
let low = 0.1 * vdd
let high = 0.9 * vdd
meas tran t_rise trig v(ph1) val=$&low rise=1 td=1950n targ v(ph1) val=$&high rise=1 td=1950n
meas tran t_fall trig v(ph1) val=$&high fall=1 td=1950n targ v(ph1) val=$&low fall=1 td=1950n

let nonoverlap12_ns = (t_ph2_r - t_ph1d_f) * 1e9
let nonoverlap21_ns = (t_ph1_r - t_ph2d_f) * 1e9
let lag1_ns = (t_ph1d_r - t_ph1_r) * 1e9
let lag2_ns = (t_ph2d_r - t_ph2_r) * 1e9
let window_ns = (t_ph2_f - t_ph2_r) * 1e9
let fall_lag1_ns = (t_ph1d_f - t_ph1_f) * 1e9
let strobe_ns = (t_stb_r - t_ph1_r) * 1e9
let dac_lag_ns = (t_dac_r - t_ph2d_r) * 1e9
compose edges values $&t_rise $&t_fall
let edge_ns = vecmax(edges) * 1e9

* gaps counted on whichever of a switch's two gate lines acts first or last
compose on2 values $&t_ph2_r $&t_ph2b_f
compose off1 values $&t_ph1d_f $&t_ph1db_r
compose on1 values $&t_ph1_r $&t_ph1b_f
compose off2 values $&t_ph2d_f $&t_ph2db_r
let gap12_ns = (vecmin(on2) - vecmax(off1)) * 1e9
let gap21_ns = (vecmin(on1) - vecmax(off2)) * 1e9

* four whole periods, the one farthest from nominal taken as the error
meas tran t_p2 when v(ph1)=$&vh rise=2 td=1950n
meas tran t_p3 when v(ph1)=$&vh rise=3 td=1950n
meas tran t_p4 when v(ph1)=$&vh rise=4 td=1950n
meas tran t_p5 when v(ph1)=$&vh rise=5 td=1950n
compose rises values $&t_ph1_r $&t_p2 $&t_p3 $&t_p4 $&t_p5
let periods = rises[1,4] - rises[0,3]
let period_ns = mean(periods) * 1e9
let period_min_ns = vecmin(periods) * 1e9
let period_max_ns = vecmax(periods) * 1e9
let period_error_ns = period_min_ns - nominal
if period_max_ns - nominal > nominal - period_min_ns
  let period_error_ns = period_max_ns - nominal
end

* DAC lines at the end of three integration windows: the one that dout selects
* is high, the other low, and each complement opposite
let steer = (v(dacp) - v(dacn)) * (2 * v(dout) - vdd)
let complement = abs(v(dacp) + v(dacpb) - vdd) + abs(v(dacn) + v(dacnb) - vdd)
let dac_errors = 0
let k = 1
while k <= 3
  * a window whose measure fails counts as two errors
  let s = 0
  let c = 1
  meas tran s find steer when v(ph2)=$&vh fall=$&k td=1950n
  meas tran c find complement when v(ph2)=$&vh fall=$&k td=1950n
  if s <= vdd * vdd / 2
    let dac_errors = dac_errors + 1
  end
  if c >= 0.1
    let dac_errors = dac_errors + 1
  end
  let k = k + 1
end

* four sample periods at 2.5 MS/s, eight at 5 MS/s
meas tran iavg avg i(vsupply) from=1900n to=3500n
let idd_ua = -iavg * 1e6

echo "nonoverlap12_ns = $&nonoverlap12_ns"
echo "nonoverlap21_ns = $&nonoverlap21_ns"
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "lag1_ns = $&lag1_ns"
echo "lag2_ns = $&lag2_ns"
echo "fall_lag1_ns = $&fall_lag1_ns"
echo "window_ns = $&window_ns"
echo "period_ns = $&period_ns"
echo "period_min_ns = $&period_min_ns"
echo "period_max_ns = $&period_max_ns"
echo "period_error_ns = $&period_error_ns"
echo "strobe_ns = $&strobe_ns"
echo "dac_lag_ns = $&dac_lag_ns"
echo "edge_ns = $&edge_ns"
echo "dac_errors = $&dac_errors"
echo "idd_ua = $&idd_ua"
.endc

.end
