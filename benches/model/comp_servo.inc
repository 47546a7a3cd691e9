* =============================================================================
* comp_servo.inc          comparator held at its trip point for offset runs
* =============================================================================
* The bench's parts around one comparator, whose instance the offset deck
* writes beside it: its own strobe inverter, and a bench integrator on its
* input that moves the differential input against every decision, 2 mV a
* decision before 1 us and 0.25 mV after, so the input settles into a dither
* between its upward and downward trip points.

.subckt comp_servo vin inp inn clkc outp outn strobe_gate vdd vdd_drv
xdrvp    clkc strobe_gate vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvn    clkc strobe_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
+        ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* 1 pF integrator, charged from 60 ns on against the last decision
bservo   0 vin i = '-1p*(time < 1u ? 2e4 : 2.5e3)*(v(outp) - v(outn))/vdd*(time > 60n ? 1 : 0)'
cservo   vin 0 1p
rservo   vin 0 1e12
bp       inp_src 0 v = 'vcm + v(vin)/2'
bn       inn_src 0 v = 'vcm - v(vin)/2'
rinp     inp_src inp 5k
rinn     inn_src inn 5k
.ends comp_servo
