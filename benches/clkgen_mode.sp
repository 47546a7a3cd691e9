* =============================================================================
* clkgen_mode.sp          mode changes never shorten a phase
* =============================================================================
* mode_q toggles five times while clk_en is low (with clk high and low), then
* clk_en rises 10 ns after a clk rise. While running, mode_q changes 5 ns after
* clk rises (as the sequencer's flip-flop drives it) at 2305, 3305 and 4505 ns,
* at 5150 ns, and at 5820 ns while the select latch is open. clk_en falls at
* 6250 ns and cuts the last phase 2, which the widths leave out: 18 whole
* pulses of phase 1 and 17 of phase 2, the first phase 1 starting at the
* rise of the sample clock after clk_en rises (1100 ns, in mode 1). Mode 0
* phases last about 94 ns, mode 1 phases 194 ns.

.param mode = 0
.param vcm = {(vrefp + vrefn) / 2}
.param vh = {vdd / 2}

vsupply vdd 0 {vdd}
vground vss 0 0
vcommon vcm 0 {vcm}

vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rclk clk_src clk 1k
ven en_src 0 {vdd}
ren en_src en 10k
vclken clk_en_src 0 pwl(0 0 910n 0 911n {vdd} 6250n {vdd} 6251n 0)
rclken clk_en_src clk_en 10k
vmode mode_src 0 pwl(0 0 130n 0 131n {vdd} 250n {vdd} 251n 0 340n 0 341n {vdd} 560n {vdd} 561n 0
+ 735n 0 736n {vdd} 2305n {vdd} 2306n 0 3305n 0 3306n {vdd} 4505n {vdd} 4506n 0 5150n 0 5151n {vdd}
+ 5820n {vdd} 5821n {mode * vdd})
rmode mode_src mode_q 10k
vdout dout_src 0 pulse(0 {vdd} 150n 1n 1n 399n 800n)
rdout dout_src dout 10k

Xdut clk en mode_q clk_en dout clkg ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe
+ dacp dacpb dacn dacnb vdd vss sdm_clkgen

* the counted loads of the clock lines and clkg
.include $ROOT/benches/clkgen_loads.inc
* the comparator's clock input, 5 fF as make phase-loads measured it
cload_strobe strobe vss 5f

.save v(ph1) v(ph2) v(ph1d) v(ph2d) v(strobe) v(dacp) v(dacn)
.tran 0.2n 6400n

.meas tran w1_1 trig v(ph1) val=vh rise=1 targ v(ph1) val=vh fall=1
.meas tran w1_2 trig v(ph1) val=vh rise=2 targ v(ph1) val=vh fall=2
.meas tran w1_3 trig v(ph1) val=vh rise=3 targ v(ph1) val=vh fall=3
.meas tran w1_4 trig v(ph1) val=vh rise=4 targ v(ph1) val=vh fall=4
.meas tran w1_5 trig v(ph1) val=vh rise=5 targ v(ph1) val=vh fall=5
.meas tran w1_6 trig v(ph1) val=vh rise=6 targ v(ph1) val=vh fall=6
.meas tran w1_7 trig v(ph1) val=vh rise=7 targ v(ph1) val=vh fall=7
.meas tran w1_8 trig v(ph1) val=vh rise=8 targ v(ph1) val=vh fall=8
.meas tran w1_9 trig v(ph1) val=vh rise=9 targ v(ph1) val=vh fall=9
.meas tran w1_10 trig v(ph1) val=vh rise=10 targ v(ph1) val=vh fall=10
.meas tran w1_11 trig v(ph1) val=vh rise=11 targ v(ph1) val=vh fall=11
.meas tran w1_12 trig v(ph1) val=vh rise=12 targ v(ph1) val=vh fall=12
.meas tran w1_13 trig v(ph1) val=vh rise=13 targ v(ph1) val=vh fall=13
.meas tran w1_14 trig v(ph1) val=vh rise=14 targ v(ph1) val=vh fall=14
.meas tran w1_15 trig v(ph1) val=vh rise=15 targ v(ph1) val=vh fall=15
.meas tran w1_16 trig v(ph1) val=vh rise=16 targ v(ph1) val=vh fall=16
.meas tran w1_17 trig v(ph1) val=vh rise=17 targ v(ph1) val=vh fall=17
.meas tran w1_18 trig v(ph1) val=vh rise=18 targ v(ph1) val=vh fall=18
.meas tran w2_1 trig v(ph2) val=vh rise=1 targ v(ph2) val=vh fall=1
.meas tran w2_2 trig v(ph2) val=vh rise=2 targ v(ph2) val=vh fall=2
.meas tran w2_3 trig v(ph2) val=vh rise=3 targ v(ph2) val=vh fall=3
.meas tran w2_4 trig v(ph2) val=vh rise=4 targ v(ph2) val=vh fall=4
.meas tran w2_5 trig v(ph2) val=vh rise=5 targ v(ph2) val=vh fall=5
.meas tran w2_6 trig v(ph2) val=vh rise=6 targ v(ph2) val=vh fall=6
.meas tran w2_7 trig v(ph2) val=vh rise=7 targ v(ph2) val=vh fall=7
.meas tran w2_8 trig v(ph2) val=vh rise=8 targ v(ph2) val=vh fall=8
.meas tran w2_9 trig v(ph2) val=vh rise=9 targ v(ph2) val=vh fall=9
.meas tran w2_10 trig v(ph2) val=vh rise=10 targ v(ph2) val=vh fall=10
.meas tran w2_11 trig v(ph2) val=vh rise=11 targ v(ph2) val=vh fall=11
.meas tran w2_12 trig v(ph2) val=vh rise=12 targ v(ph2) val=vh fall=12
.meas tran w2_13 trig v(ph2) val=vh rise=13 targ v(ph2) val=vh fall=13
.meas tran w2_14 trig v(ph2) val=vh rise=14 targ v(ph2) val=vh fall=14
.meas tran w2_15 trig v(ph2) val=vh rise=15 targ v(ph2) val=vh fall=15
.meas tran w2_16 trig v(ph2) val=vh rise=16 targ v(ph2) val=vh fall=16
.meas tran w2_17 trig v(ph2) val=vh rise=17 targ v(ph2) val=vh fall=17
.meas tran min_ph1_ns param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(w1_1, w1_2), w1_3), w1_4), w1_5), w1_6), w1_7), w1_8), w1_9), w1_10), w1_11), w1_12), w1_13), w1_14), w1_15), w1_16), w1_17), w1_18) * 1e9'
.meas tran min_ph2_ns param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(w2_1, w2_2), w2_3), w2_4), w2_5), w2_6), w2_7), w2_8), w2_9), w2_10), w2_11), w2_12), w2_13), w2_14), w2_15), w2_16), w2_17) * 1e9'

* every line low while clk_en is low, before it rises and after the stop
.meas tran a1 max v(ph1) from=0 to=910n
.meas tran a2 max v(ph2) from=0 to=910n
.meas tran a3 max v(ph1d) from=0 to=910n
.meas tran a4 max v(ph2d) from=0 to=910n
.meas tran a5 max v(strobe) from=0 to=910n
.meas tran a6 max par('v(dacp) + v(dacn)') from=0 to=910n
.meas tran b1 max par('v(ph1) + v(ph2) + v(ph1d) + v(ph2d)') from=6300n to=6400n
.meas tran b2 max par('v(strobe) + v(dacp) + v(dacn)') from=6300n to=6400n
.meas tran off_max_v param='max(max(max(a1, a2), max(a3, a4)), max(max(a5, a6), max(b1, b2)))'

.end
