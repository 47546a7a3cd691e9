* =============================================================================
* sdm_fixture.inc          whole modulator with its bench sources
* =============================================================================
* Every deck that includes this first includes a top level (spice/sdm.spice,
* or build/seq/sdm_cosim.spice with the co-simulated sequencer), sets mode
* and vin, and drives the source nodes ens and modes of the enable and mode
* pins. The references and the bias source have their own supplies, so
* that i(vdd) is the modulator's alone. The first integrator is the
* sign-off's extracted netlist; the second is included here.

.include $ROOT/spice/sdm_sampler.spice
.include $ROOT/spice/sdm_int2.spice

.param tclk  = 200n
.param tedge = 1n

* Solver settings for the long runs. trtol = 1 keeps the kit flip-flops and
* the divider from missing or doubling a capture, which the default of 7
* does at ff_hot. In the wakeup deck at tt, against a Gear run with a 1 ns
* step and reltol = 1e-3, they gave the same dvalid time and mean of dout
* and common modes within 0.5 mV, in a quarter of its time. KLU and device
* bypass halve the cost of the idle sequencer cells. The co-simulated
* density deck raises trtol to 2.
.options reltol=2e-3 trtol=1 klu bypass=1

* supply and references
vdd      vdd    0 {vdd}
vrefp    vrefp  0 {vrefp}
vrefn    vrefn  0 {vrefn}

* -----------------------------------------------------------------------------
* Bias current, 5 uA from a PMOS mirror on a bench supply
* -----------------------------------------------------------------------------
* The mirror leaves saturation as the pin opens in power-down, so the
* source has a real compliance. vmib measures the current into the pin.
vbench   vbench 0 {vdd}
iref     bref   0 5u
xmref    bref bref vbench vbench sky130_fd_pr__pfet_01v8 l=2 w=4
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout    bout bref vbench vbench sky130_fd_pr__pfet_01v8 l=2 w=4
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
vmib     bout   ibias 0

* -----------------------------------------------------------------------------
* Clock, enable, mode and input through 1 kohm with 1 ns edges
* -----------------------------------------------------------------------------
* clk rises at 100 ns and every 200 ns after. The decks raise en 50 ns
* before a rising edge, so that the cycle in which the sequencer sees en
* does not hang on a few picoseconds of delay.
vclk     clks   0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk     clks   clk 1k
ren      ens    en 1k
rmode    modes  mode 1k
vinp     inps   0 {0.9+0.3*vin}
vinn     inns   0 {0.9-0.3*vin}
rinp     inps   inp 1k
rinn     inns   inn 1k
cpclk    clk    0 50f
cpen     en     0 50f

* -----------------------------------------------------------------------------
* Modulator and its loads
* -----------------------------------------------------------------------------
xdut     vdd 0 vrefp vrefn ibias clk en mode inp inn dout dvalid sdm
cldout   dout   0 20f
cldvalid dvalid 0 10f
