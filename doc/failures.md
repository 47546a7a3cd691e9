<!-- ======================================================================
     failures.md          design failures met, with cause and fix
     ====================================================================== -->

# Design failures

Each entry is a failure met while the circuit was designed or simulated,
with its cause and the fix that was kept.

## 1 Amplifiers and common-mode feedback

1. **vbref did not track the output current.** The sink replica was fed
   from a fixed ibp mirror, while the output current is set by B times the
   tail half less the shunt. The output common mode came out 168 mV high at
   tt. The replica current is now taken from one output PMOS finger on each
   mirror node.
2. **Replica fingers unlike the real devices.** Replica PMOS and cascode
   fingers of 2.06 and 2 um against 5.5 and 4 um in the output stage gave a
   40 mV sink-gate error, so the common mode left the preset 130 mV low and
   took 5 cycles to recover. The output devices are now 8 and 4 fingers of
   the replica's width.
3. **Output sink in triode.** A W = 4, L = 2 sink sat at 0.18 V against a
   saturation voltage of 0.32 V. The sink is now W = 8, L = 1 with a wider
   lvt cascode and an L = 3 cascode-bias diode.
4. **ibp diode too dense.** At W = 1, L = 3 it put the ibp pin at 0.2 V at
   tt, which would push the bias cell's sink out of saturation at 1.62 V.
   It is now W = 2.
5. **Phase margin of 58 deg at ss_cold** with mirror L = 1 um in the
   integration-phase network. The mirror is now L = 0.7 um, which costs
   2.6 dB of gain and leaves at least 51.7 dB.

6. **OTA1 bench loaded by a closed switch.** The first ota1 bench put
   int2's 1 pF on OTA1 through a switch that was on in ph2, although int2
   samples x1 in ph1. The heavier load hid 15 deg of phase margin (80 deg
   against 65 deg at ss_cold). The bench now holds that switch open in the
   integration phase and uses the integrator's own transmission gate.

## 2 Bias

1. **Standard-Vt PMOS mirror.** With |Vth| near 1 V the PMOS reference
   needed 1.3 V of source-gate voltage at tt, which left the NMOS sink
   feeding it out of saturation at 1.62 V and slewed the gate slowly.
   The mirror is now lvt PMOS with a 5 uA reference and settles in 0.2 us.
2. **Power-down leakage of 75 to 127 nA at ff_hot.** A minimum-length
   inverter PMOS leaked 57 nA and the lvt half of the ibias series switch
   73 nA. The inverters are now 0.5 um long and the switch's PMOS half is
   standard Vt, for 2.8 nA.
3. **vcm moved with the reset preset.** With 150 kohm per side the vcm
   node had 75 kohm of source impedance. During reset the CMFB ties both
   OTA outputs to vcm, and the mismatch of the output currents flowed into
   it: vcm rose by 34 mV and took several microseconds to return, so the
   output common modes drifted 9 mV after dvalid. The divider is now
   18.6 kohm per side (9.3 kohm at vcm, 16 uA from the references). The
   common-mode error at dvalid is now 0.9 mV at tt and 6.4 mV at worst
   (ss_cold, run of .ci/run on commit ceebd19, schematic).

## 3 Clock generator and comparator

1. **Power-down leakage of 1.76 uA at ff_hot.** pfet_01v8 at L = 0.15 um
   leaks about 50 nA per um at ff and 85 C, against 0.1 nA at 0.2 um.
   Every static-gate PMOS in both cells is now 0.2 um long, for 4.7 nA.
2. **Delay chain too slow.** Inverters 4 um and 2 um long gave a 7.5 ns
   lag, 4.1 ns of non-overlap and an 85.5 ns window at tt. They are now
   2.3 um and 1.2 um long.
3. **Strobe ahead of ph1 by 0.5 to 0.8 ns.** It was taken from the lightly
   loaded predriver. It is now taken from the ph1 output and lags it by
   0.1 to 0.5 ns.
4. **Comparator offset sigma of 4.7 mV.** A 4/0.5 um pair with a
   minimum-size latch. The pair is now 6/0.5 um and the latch devices
   0.3 um long, for 3.1 mV.
5. **Offset bench read the first decision.** At the fast-process
   crossings (ff at 85 C) the first decisions after the operating point
   came out high whatever the input, so the upward trip read -30 mV in some
   mismatch samples and the three-sigma offset -33 mV. The comparator was
   not at fault. The bench now looks for the upward trip after 0.5 us,
   where the input is -27.5 mV.
6. **The first lean clock generator overlapped its phases at ff_hot.**
   Rebuilt from gates with drivers sized for the counted loads, its first
   cut took the delayed phase through one inverter with a 3 um NMOS and
   fed it back through one with a 0.6 um PMOS. At ff_hot the non-overlap
   was 0.76 ns and the lag 1.3 ns, against at least 1 and 2 ns. The lag
   inverter's NMOS is now 8 um long and the feedback inverter's PMOS 2 um,
   for 1.29 ns and 2.6 ns, with a window of 94.1 ns at ss_cold.
7. **Strobe 0.06 ns after ph1 at ff_hot.** With the smaller ph1 driver the
   strobe's first inverter switched before ph1 reached half supply. Its
   NMOS is now 0.5 um long, which puts the strobe 0.21 ns after ph1 at
   ff_hot and 0.51 ns at ss_cold.
8. **The mode bench expected the old start.** clkgen_mode looked for a
   high line until 1290 ns, where the old generator's first phase began,
   but its row is on the lines while clk_en is low. The run latch of the
   new generator lets phase 1 start at the next rise of the sample clock,
   1100 ns in that bench, so the bench now looks until clk_en rises at
   910 ns and counts the 18 whole phase 1 pulses before the stop.

## 4 Sequencer

1. **Abc mapped onto lpflow_isobufsrc.** Yosys's abc used a low-power
   isolation cell. The synthesis script now excludes lpflow, probe and
   clkdly cells.
2. **The kit's cell netlists carry no junction areas.** ngspice then
   defaults them to zero. The build adds ad = as = 0.29 W and
   pd = ps = 2 (W + 0.29) to every cell transistor.

## 5 Simulation

1. **Kit flip-flops mis-simulated at ff_hot.** With ngspice's default
   truncation tolerance (trtol = 7) and a 0.5 ns step, captures were missed
   or doubled (dvalid never rose, the counter jumped from 6 to 8). A 0.05 ns
   step shows that this is numerical, not a hold race. The sequencer deck
   uses Gear integration with trtol = 1, and the whole-modulator decks
   trtol = 1 (item 3).
2. **Bias bench ringing.** Trapezoidal integration rang at 50 MHz on the
   bench's current probes, a false 1.4 %. The bias decks use Gear
   integration.
3. **Loose trapezoidal settings in the whole modulator.** With reltol =
   2e-3, a 20 ns step limit and the default trtol, a mode-1 run showed a
   1.7 ns dip in ph1 that swallowed a ph2 pulse, and the common-mode error
   at dvalid read 2 mV where a Gear run with a 1 ns step read 8.7 mV. Runs
   with a 1 ns step showed neither. The whole-modulator decks now use
   trtol = 1 with KLU and device bypass.
4. **Ideal bias current into a switching pin.** An ideal 5 uA source behind
   100 kohm gave "timestep too small" at ff_hot. Benches feed ibias from a
   PMOS mirror.
5. **Sleep check caught its own edge.** The rewake deck took the highest
   dvalid level from the instant en fell, which includes dvalid's own fall,
   and read 1.87 V. The window now starts 50 ns after en falls.
6. **The co-simulated sequencer ran late.** The input bridges and d_cosim
   each add 1 ns by default, so clk_en rose 2.6 ns and dvalid 2.0 ns later
   than with the sequencer on transistors (sequencer deck at tt). The input
   bridge now has 1 ps and d_cosim 0.4 ns, the clock-to-output delay of
   dfrtp_1 at tt (item 7 gives where the 0.4 ns sits).
7. **Icarus ran ahead of ngspice.** With the kit's flip-flops at a 0.4 ns
   unit delay, d_cosim let Icarus advance to each output change before
   ngspice had reached that time, and when ngspice then rejected a step
   the shim printed "time reversal", which voids the run in the sign-off.
   The flip-flops now switch one tick (1 ps) after their clock, which still
   orders them ahead of the clock gate's output, and the 0.4 ns is added on
   the ngspice side.
8. **A raised trtol had no effect with an XSPICE device.** ngspice cuts
   trtol to 1 wherever an XSPICE device is present ("Reducing trtol to 1").
   The co-simulated density deck sets the control variable xtrtol before
   the run as well as the option. A .control block placed after the one
   that runs the analysis is too late.
9. **trtol = 3 lost a phase.** With the sequencer co-simulated, the
   256-cycle run at ff_hot in 2.5 MS/s mode at +0.5 FS lost one ph2 pulse
   (mean period 0.78 ns long), while its count of ones still matched the
   run on transistors. The comparison of views now checks the period too,
   and the deck uses trtol = 2, which matched at every corner, mode and
   input (make density-compare, README section 3).

10. **reltol = 5e-3 lost phases.** To bring the 256-cycle runs back under
    4 core-minutes after the first integrator was extracted, the
    co-simulated density deck was tried at reltol = 5e-3, which takes 45 %
    fewer iterations than 2e-3. At tt in 2.5 MS/s mode, at both inputs,
    the 257th ph2 pulse after dvalid never came within the run, so ph2
    pulses had been lost, and the run gave no density. The setting was
    dropped. The runs were made by the signoff sim command of make
    density-settings.
11. **reltol = 3e-3 moved a count by two.** The next try, reltol = 3e-3,
    takes a quarter fewer iterations than 2e-3 and kept every phase, but
    at ss_hot in 5 MS/s mode at +0.5 FS it gave 192 ones against 190 at
    2e-3, one more than the comparison allows (15 of the 16 runs agreed,
    with edges within 0.13 ns). The deck stays at 2e-3, and the CI budget
    is listed as unmet in signoff/pending (README section 9).

12. **A period read past its bound at one crossing.** At ss, 1.62 V,
    -40 C with fast passives the clock bench read one ph1 period as
    200.155 ns against a bound of 0.1 ns. Successive periods of the same
    run read alternately long and short by up to 0.17 ns, and by 0.01 ns
    with a 0.02 ns step, so the bench's 0.2 ns step sets the figure there,
    not the circuit. The finer step costs eight times the run, so the
    bench now places 20 ps steps only around each clk rise, and reads four
    periods, printing the shortest, the longest and the mean.
13. **A deck with .meas lines and a control section ran twice.** The
    fine steps of the clock bench need a control section to write the
    breakpoint source, and ngspice in batch mode then ran the transient a
    second time for the .meas lines, whose expressions failed there. The
    measures are now commands of the control section.
14. **Coarse steps before the fine window moved the period.** With fine
    steps from 1.5 ns after each clk rise, periods at sf and fs at 85 C
    still read 0.08 ns long or short, because the input gate and the mux
    switch in the first nanosecond at the 0.2 ns step. The window now
    opens 0.5 ns before the clk rise, and every period reads within
    0.01 ns of nominal.

## 6 Layout

1. **OTA pins short of the cell edge.** The OTA script labelled each
   port on the shape that it declared to the top cell, but painted metal
   only at the inner pad, so the top cell's stubs ended on empty space and
   the first LVS of sdm_int1 found eight open pins. The pin procedure now
   paints the declared shape.


## 7 Model and sequencer flow

1. **The flow removed the kit output drivers.** The stock flow's
   timing-driven placement removes buffers, and it took out the five
   buf_4 drivers that the analog is simulated behind, then buffered the
   ports with delay cells. The flow script now marks the drivers as
   untouchable just before global placement, and its final check fails
   a run in which a driver is not a buf_4.

2. **Drivers marked too early were left unpowered.** Marked right after
   synthesis, the drivers were skipped by the power-grid step, their
   supply pins stayed open, and the flow still reported a clean route.
   Marking them after the grid is built fixes it, and the final check
   fails a run with a driver's supply pin off VDD or VSS.

3. **The comparator stalled in the offset deck.** At ngspice's default
   tolerances ten identical nominal comparators stalled up to 6 mV either
   side of zero, and at ff_hot with a longer step one stopped deciding.
   The model's offset deck runs Gear at reltol = 1e-4, which agreed with
   reltol = 1e-5 runs within 0.3 mV.

4. **The second integrator does not settle its largest step.** A 0.78 V
   step of x2 (x1 = +0.96 V against the opposite DAC level) leaves 3.8 %
   at tt and 21.5 % at ss_cold in 5 MS/s mode. When ph2d moves the bottom
   plates, x2 first swings about 1 V the wrong way and then slews back at
   about 10 mV/ns. The loop is insensitive to the second integrator's
   gain, because the one-bit quantizer sees only the sign of x2, so the
   model applied the figure as a loss of charge gain on every step, which
   is pessimistic for the smaller steps, and left its x2 swing a quarter
   short of the transistors'. The step was also not one the loop makes:
   the ideal loop's largest x2 step is 0.52 V, from -1 to -3 dBFS. The
   deck now steps x2 by 0.52 V and by half of it, the model fits a slew
   limit and a linear error to the two and applies them to each step that
   it makes, and OTA2 carries 1.5 times its branch currents and widths.
   The model bench's run of the sources of this change (2026-12-24,
   schematic) gave 0.0055 % at most over the four corners in both modes,
   held by the project rows int2_settle_5m and int2_settle_2m5 (at most
   1 %).

5. **The first integrator's offset is three times its target.** Twenty
   seeded draws of OTA1 give a sigma of 2.6 to 2.9 mV (4.5 mV at ff_hot)
   against the plan's 1 mV, so |mean| + 3 sigma is 8.6 to 14.7 mV. The
   input pair holds its 60 um2 per device; the mirrors and sinks behind
   it add the rest. The density_mismatch row still passes on its five
   samples, but with the three-sigma offsets at ss_hot the model's run
   over 40 window starts (make model-sweeps) put 106 of 320 windows in
   5 MS/s mode and 118 in 2.5 MS/s mode over 2 %FS, at up to 3.13 %FS.
   Those figures came from one seed's twenty draws, whose sigma lay 30 to
   40 % above that of 200 draws (item 10); the population's 3 sigma is
   6.1 to 9.8 mV.

6. **OTA1's noise is 2.5 dB over its budget.** The in-band noise of OTA1
   from .noise is 89 uV at tt, 67.5 dB below a -6 dBFS tone against the
   plan's 70 dB, mostly flicker noise of the sinks (M7) and the input
   pair. The SNDR rows still pass with it.

7. **A planted fault that killed OTA1 stopped the model bench.** The
   first fault for the model kept OTA1's output devices at the symbol's
   default length (0.15 um), which leaves the OTA with no gain. The block
   simulations then found no output range and stopped, and the sign-off
   counts a fault as caught only when a row's figure fails, not when its
   bench cannot run. Milder slips of OTA1 (tail, cascode bias, output
   length) either left the loop above 50 dB, since it keeps 51.7 dB with
   20 dB of OTA gain, or starved the mirror so that the settling deck
   could not measure a step. The planted fault now draws one integrating
   unit per side, so that Cs/Ci from the netlist doubles.

8. **The settling figure was refused for a slow integrator.** The model's
   block script checked that the cycle before the measured step had
   settled, so a slow OTA stopped the bench instead of giving a large
   error. Only the
   step to its held value is checked now, which still catches a swapped
   DAC level, and the model applies errors of 1 or more as measured.

9. **The density run held no OTA1 for the model.** The first post script
   of the density bench ran the model's block decks on the run's own
   cells, and ngspice stopped on an unknown subcircuit sdm_ota1. The
   extracted first integrator is one flat subcircuit, so the run's cells
   hold OTA1 only inside it, while the gain and offset decks need it
   alone. The post script now adds OTA1's schematic netlist, the same
   file that the model bench simulates, where the run's cells lack it.

10. **The offsets came from one seed's twenty draws.** The model bench took
    abs(mean) + 3 sigma of 20 OTA1 draws and 10 comparator draws with one
    seed each, and that seed drew a sigma of 2.6 to 3.0 mV for OTA1 at the
    slow and typical corners where 200 draws give 2.0 to 2.3 mV, and 3.9
    to 4.5 mV at ff_hot against 2.9 to 3.3 mV; the mean term was sampling
    noise, since the circuit without mismatch has none.
    The bench now shifts each device's gate by its threshold sigma, read
    from the kit's own mismatch expression, one copy a device, and takes
    the root sum of the changes; make offset-population checks it against
    200 seeded draws at each corner (within 2.7 %, README section 5).

11. **Shifting every comparator device cost five times the run.** The
    first sensitivity deck held a copy for each of the comparator's 27
    devices and took 80 s of CPU at tt against 16 s for ten draws. The 16
    devices after the latch (its buffers and set-reset latch) each moved
    the offset by no more than the servo's readout, 0.054 mV a sigma, so
    the deck now shifts only the 11 devices on the latch's nodes, in 21 s.
