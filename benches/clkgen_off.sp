* =============================================================================
* clkgen_off.sp          clock generator current with en low
* =============================================================================
* The sequencer holds clk_en low while en is low; the bench clock keeps running.

.param mode = 0
.param vcm = {(vrefp + vrefn) / 2}
.param vh = {vdd / 2}

vsupply vdd 0 {vdd}
vground vss 0 0
vcommon vcm 0 {vcm}

vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rclk clk_src clk 1k
ven en_src 0 0
ren en_src en 10k
vclken clk_en_src 0 0
rclken clk_en_src clk_en 10k
vmode mode_src 0 {mode * vdd}
rmode mode_src mode_q 10k
vdout dout_src 0 {vdd}
rdout dout_src dout 10k

Xdut clk en mode_q clk_en dout clkg ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe
+ dacp dacpb dacn dacnb vdd vss sdm_clkgen

* the counted loads of the clock lines and clkg
.include $ROOT/benches/clkgen_loads.inc
* the comparator's clock input, 5 fF as make phase-loads measured it
cload_strobe strobe vss 5f

.save v(ph1) v(ph2) v(ph1d) v(ph2d) v(strobe) v(dacp) v(dacn) v(ph1b) v(clkg) i(vsupply)
.tran 0.2n 2100n

* ten clock periods after the first 100 ns
.meas tran iavg avg i(vsupply) from=100n to=2100n
.meas tran idd_ua param='-iavg * 1e6'
.meas tran m1 max v(ph1) from=100n to=2100n
.meas tran m2 max v(ph2) from=100n to=2100n
.meas tran m3 max v(ph1d) from=100n to=2100n
.meas tran m4 max v(ph2d) from=100n to=2100n
.meas tran m5 max v(strobe) from=100n to=2100n
.meas tran m6 max v(dacp) from=100n to=2100n
.meas tran m7 max v(dacn) from=100n to=2100n
.meas tran m8 max v(clkg) from=100n to=2100n
.meas tran off_max_v param='max(max(max(m1, m2), max(m3, m4)), max(max(m5, m6), max(m7, m8)))'
.meas tran mb min v(ph1b) from=100n to=2100n
.meas tran complement_min_v param='mb'

.end
