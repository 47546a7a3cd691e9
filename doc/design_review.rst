.. ============================================================================
.. design_review.rst          review of the plan and the tests that cover it
.. ============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before any circuit was designed, by reviewers who had
only the requirements and the plan, and again later from the plan and the
specification alone. The complete circuit was then read and measured, and
the plan's change after it reviewed once more; those findings are the rows
from the offset figures of 20 draws on. The table lists each failing case
that held for the plan, its severity, the fix, and the test or run that
covers it. The last column says whether that test has run on the
circuit, in the run of .ci/run on commit e9fb029 unless it names another run. Runs up to that
commit are of the schematic; from commit b2a7fd1 on, every deck simulates
the extracted first integrator.

.. list-table::
   :header-rows: 1
   :widths: 30 10 25 25 10

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - The ideal one-bit second-order loop at OSR 25 gives 49.2 to 50.0 dB
       at -6 dBFS, no margin on the 50 dB SNDR limit.
     - blocks SNDR
     - 20 fF resonator per side from x2 into int1, crossed (g = 0.01), for
       53.2 dB ideal.
     - Model prints the ideal loop with g = 0 and g = 0.01 beside each
       corner, and a unit test holds it.
     - Run. tests/test_model.py holds the ideal loop's mean over five tone
       bins: 49.6 dB without the resonator and 53.2 dB with it. The model
       bench prints both on its own tone beside each corner's figure.
   * - The first OTA must deliver (Ci + CL) times the step (0.54 pC per
       side), and the integration window shrinks to about 85 ns at ss_cold.
       The starved mirror node can cut off an output while slewing.
     - blocks settling
     - About 22 uA per output branch and Gm of 250 uS or more at ss_hot,
       mirror nodes clamped.
     - settling bench: the worst step (+0.5 FS against the opposite DAC
       level) with the real clock generator and bias, every corner; the
       clkgen window row (85 ns or more).
     - Run on the schematic; the extracted layout is not drawn yet.
   * - The sequencer keeps clocking in power-down, 1.4 to 1.9 uA from its
       flip-flops.
     - blocks power-down current
     - The clock generator's input NAND passes clk only while en is high;
       synchronisers are cleared by en; the counter sits behind a kit clock
       gate.
     - powerdown bench at ff_hot in both modes with the clock running and the
       sequencer as kit-cell transistors; clk_powerdown row.
     - Run.
   * - A bias current shunted to ground in power-down keeps flowing, and a
       figure that leaves out ibias hides it.
     - blocks power-down current
     - A series switch opens the ibias pin; the mirror gates are pulled off.
       Both current figures add the current into ibias.
     - powerdown and wakeup benches count the current into ibias, fed from a
       bench PMOS mirror with real compliance; bias_off_current row.
     - Run.
   * - The density budget leaves about 3 mV of int1 offset; 6 mV fails some
       window starts.
     - blocks density with mismatch
     - Input pair of 60 um2 per device (one sigma about 1 mV), gain target
       50 dB, dvalid a fixed count after reset.
     - density_mismatch row (5 samples at tt); make model-sweeps runs the
       model's density over 40 window starts with the offsets measured by
       the model bench.
     - Run. The measured offset is three times its target (last rows);
       make model-sweeps gives the windows that fail with it (README,
       section 5).
   * - A delayed phase overlaps the next early phase and lets signal-
       dependent charge into int1.
     - degrades linearity
     - The non-overlap loop closes through the delayed phases; non-overlap
       is taken from ph1d falling to ph2 rising.
     - clk_nonoverlap and clk_gap rows at every corner in both modes.
     - Run.
   * - A 50 ns low pulse on en escapes a sampling synchroniser and leaves
       dvalid high over unbiased amplifiers.
     - degrades the dvalid contract
     - The en synchroniser and every register are cleared asynchronously by
       en.
     - The sequencer's RTL bench has the pulse; the rewake bench applies it
       to the whole modulator.
     - Run.
   * - A mode change acts on the bias before the clock select, so samples
       run at 5 MS/s on half bias with dvalid high.
     - degrades
     - Mode passes a two-stage synchroniser; bias and clock select follow a
       registered mode that changes only under reset; a change reruns the
       sequence.
     - The sequencer's RTL bench; the clkgen_mode rows; make mode-change
       on the whole modulator.
     - Run. make mode-change at tt on commit ceebd19, from each mode and
       back, gave no phase shorter than 94.3 ns; dvalid fell 301 ns after
       each mode edge and returned 3.50 us after it.
   * - The CI time is underestimated.
     - degrades
     - The per-run cost is measured before the CI list is fixed; decks save
       only what they measure.
     - The measured time of .ci/run is in the README.
     - Recorded.
   * - The model does not know the amplifiers' output range, so a clipping
       first integrator could pass every row while the -6 dBFS tone clips.
     - could hide an SNDR miss
     - The model will take each integrator's gain and output limits across
       its swing at every corner, and the tone will sit below a third of the
       band so that its third harmonic counts.
     - The model bench sweeps each OTA in its feedback network across its
       swing at every corner, and the model interpolates the gain and clips
       at the limit. The tone sits on bin 261 of 65,536, below a third of
       the band.
     - Run in the .ci/run on commit 6ce502c.
   * - dvalid can stay high through sleep into the next wake-up if the state
       registers take a synchronous reset, since the clock stops with en.
     - degrades the dvalid contract
     - en low asynchronously forces clk_en = 0, rst = 1 and dvalid = 0 and
       clears every register.
     - The sequencer's RTL bench (run, sleep, second wake-up) and the
       rewake bench on the whole modulator.
     - Run.
   * - The 2.5 MS/s loop could be dead at the slow and fast corners with
       every row met, because density in that mode runs only at tt.
     - could hide a dead mode
     - The wakeup runs go on for 30 samples with a DC input at every corner
       and both modes.
     - wakeup_rate (sample rate within 1 %) and wakeup_loop (mean of dout
       against the input) rows.
     - Run.
   * - CI does not fit a 2-core machine. The 20 density runs took about
       300 of the 375 core-minutes of .ci/run.
     - blocks every landing on a 2-core machine
     - The sequencer's logic is co-simulated in Icarus in the 256-cycle
       runs, behind its kit drivers on transistors, at trtol = 2. Budget of
       4 core-minutes per long run and 200 for .ci/run.
     - .ci/run prints each bench's core-minutes, recorded in the README.
     - Run on commit e9fb029: 113.8 core-minutes in .ci/run, 2.9 to 4.0
       for each 256-cycle run (README section 9).
   * - A raised trtol or a new view can lose a phase or move the wake-up
       cycle, and a comparison that forgives one count can hide the count
       that flips a verdict.
     - could give a hollow pass or a false fail
     - A setting is kept only where, at every corner, in both modes and at
       both inputs, the dvalid cycle is the same, the reset and clock-enable
       edges agree within 1 ns, the counts within one and the mean period
       within 0.1 ns, with no verdict changed. en rises 50 ns before a
       clock edge in the decks.
     - make density-kit and make density-compare; density_valid and
       density_period rows in CI.
     - Run on commit e9fb029. trtol = 3 lost a ph2 pulse at ff_hot in
       2.5 MS/s mode and was dropped; trtol = 2 agreed in all 16 runs
       (README section 3).
   * - The co-simulated sequencer never clears where its clear waits for an
       edge of en, and the bridges' defaults suit no 1.62 to 1.98 V supply.
     - blocks every density row
     - The view runs the synthesised netlist on the kit's cell models,
       whose flip-flops clear on the level of en. Bridge levels and
       threshold come from the corner's vdd.
     - The Icarus reset bench of the view starts with en low from time
       zero and fails on any unknown output.
     - Run in the project's tests.
   * - Co-simulating the sequencer puts a digital model in the path to the
       integrators' reset.
     - could weaken the whole-circuit rows
     - Only the 256-cycle runs co-simulate it. The wakeup, rewake and
       powerdown decks keep every cell on transistors, and the 256-cycle
       set on transistors is a make target.
     - wakeup_loop and wakeup_rate rows at every corner in both modes;
       make density-kit.
     - Run. The all-transistor 256-cycle runs, the mismatch samples among
       them, gave the same verdicts (README section 3).
   * - The vcm divider draws 16 uA from the references in power-down.
     - degrades sleep current
     - NMOS series switch at the vrefn end, opened while en is low
       (nfet_01v8_lvt, W = 10 um, L = 0.15 um). Asleep its gate sits 0.6 V
       below its source.
     - reference_powerdown row (at most 0.1 uA at ff_hot, both modes) and
       vcm_wakeup row (vcm within 30 mV of the references' mid-point when
       the reset ends, every corner, both modes). The wakeup deck prints
       the references' current in operation.
     - Run on commit b2a7fd1: 0.00055 uA at most from either reference
       asleep (ff_hot), and vcm within 18.1 mV of the mid-point at the end
       of the reset (ff_hot, 2.5 MS/s), on the extracted first integrator.
   * - The settling figure (0.0016 %) sits near the solver's resolution,
       so the bench has not been shown to see a real settling error.
     - could hide a settling miss
     - None in the plan.
     - Planted fault ota1_tail_width: the first OTA's tail entered as
       W = 6 um for 24 um, in the schematic and the layout alike, so that
       LVS still matches. It must fail the settling row.
     - Run on commit b2a7fd1: the fault gave settling errors of 40 % to
       2108 % over the four corners (limit 0.1 %), so it is caught.
   * - Drawing: the OTA's port shapes were declared to the top cell but
       painted only at their inner pads, so eight pins of sdm_int1 were
       open.
     - blocks LVS
     - The OTA script paints each declared port shape.
     - LVS of sdm_int1 in signoff/int1.toml, and the planted layout fault
       int1_output_via (the via stack from the OTA's outp to the
       integrating capacitors left out), which LVS must catch.
     - Run on commit b2a7fd1: LVS matches, the fault is caught.
   * - Drawing: Magic extracts about 5 % of every MIM capacitor again as
       plate-to-plate wiring (about 50 fF on each 1 pF unit, 5 fF on each
       100 fF CMFB capacitor).
     - moves the loop coefficients if units differ
     - None. Every unit of the array and every CMFB capacitor gets the same
       share, so Cs/Ci and the CMFB's ratio keep.
     - int1_charge_gain row (Cs/Ci on the extracted layout, 0.49 to 0.51)
       in signoff/int1.toml, and every whole-modulator row.
     - Run on commit b2a7fd1: 0.4937 to 0.4956 over tt, ss_cold and
       ff_hot.
   * - Drawing: the extracted first integrator holds each finger and dummy
       as a device of its own, 144 transistors against 85, and a 256-cycle
       run at tt took 274 s against 242 s with the fingers joined (one pair
       of runs), past the 4 core-minutes of the budget.
     - blocks the CI budget
     - make extract joins the fingers of each device into one device with
       nf fingers and drops the dummies (scripts/merge_fingers.py). The
       sign-off checks that this netlist matches the schematic.
     - Tests of the merge in the project's tests; signoff's match of the
       joined netlist; the core-minutes that .ci/run prints.
     - Run on commit b2a7fd1: LVS of the joined netlist matches. .ci/run's
       simulations took 159 core-minutes and the longest 256-cycle run
       5.0 minutes, on a machine where the unchanged sequencer bench took
       35 % longer than in the run on commit e9fb029 (next row).
   * - CI budget: in the .ci/run on commit b2a7fd1 the 256-cycle runs took
       up to 5.0 core-minutes and the simulations 159, against 4 and 140.
     - blocks the CI budget
     - Tried: the co-simulated density deck at reltol = 5e-3 (45 % fewer
       iterations) and at 3e-3 (a quarter fewer). Neither is kept (design
       failures, section 5), so the deck stays at reltol = 2e-3.
     - make density-settings: every corner, mode and input against the
       runs at reltol = 2e-3, which a setting must match.
     - Run: 5e-3 lost ph2 pulses at tt in 2.5 MS/s mode; 3e-3 agreed in 15
       of 16 runs and gave two more ones at ss_hot, 5 MS/s, +0.5 FS. The
       budget stays unmet, listed in signoff/pending with its figures.
   * - Crossings: at the fast-process crossings the comparator offset bench
       read the first decision after the operating point as a trip, and gave
       -33 mV three sigma.
     - false fail of a bench
     - The upward trip is taken after 0.5 us.
     - comp_offset row in CI; make crossings.
     - Run: -11.3 mV three sigma at worst over the crossings (README
       section 7).
   * - Model: the second integrator leaves 3.8 % of its largest step (a
       0.78 V step of x2) at tt and 21.5 % at ss_cold, 5 MS/s, because x2
       first swings about 1 V the wrong way and then slews.
     - degrades; the loop is insensitive to the second integrator's gain
     - None yet. The model applies the figure as a loss of charge gain on
       every step, which is pessimistic for the smaller steps.
     - sndr_5m and sndr_2m5 rows from the model at every corner.
     - Run in the .ci/run on commit 6ce502c.
   * - Model: OTA1's offset sigma is 2.6 to 2.9 mV over 20 seeded draws
       (4.5 mV at ff_hot) against the plan's 1 mV, so the mean's magnitude
       plus 3 sigma is 8.6 to 14.7 mV; the density budget leaves 3 mV.
     - degrades the density row with mismatch
     - None yet. The input pair keeps 60 um2 per device; the mirrors and
       sinks add the rest.
     - density_mismatch row (5 samples at tt); make model-sweeps over 40
       window starts with the measured offset.
     - Run. density_mismatch passes on its five samples; the 40-window
       run is recorded in the README, section 5.
   * - Model: OTA1's in-band noise from .noise is 89 uV at tt, 67.5 dB
       below a -6 dBFS tone against the plan's 70 dB.
     - degrades SNDR by a few tenths of a dB
     - None yet. It is mostly flicker noise of the sinks and the input
       pair.
     - sndr_5m and sndr_2m5 rows, which include it as a labelled estimate.
     - Run in the .ci/run on commit 6ce502c.
   * - Flow: the stock flow's timing-driven placement removed the five kit
       buf_4 output drivers that the analog is simulated behind; drivers
       marked untouchable right after synthesis were then left unpowered
       with a clean route reported.
     - breaks the match between the laid-out and the simulated sequencer
     - The flow script marks the drivers just before global placement,
       after the power grid, and its final check fails a run in which a
       driver is not a buf_4 or has a supply pin off VDD or VSS.
     - seq_flow bench.
     - Run in the .ci/run on commit 6ce502c.
   * - Model: a circuit slip must move the model's figures, or the model
       is not shown to be fed by the circuit. OTA1's gain alone does not do
       it: the loop keeps 51.7 dB with 20 dB of gain, and a dead OTA stops
       the block simulations instead of failing a row.
     - could hide a model that ignores the circuit
     - None needed in the circuit.
     - Planted fault int1_one_ci_unit: one integrating unit per side in the
       schematic and the layout alike, so Cs/Ci from the netlist is 1. It
       must fail the sndr_5m row.
     - Run with signoff sim on the patched sources: 17.6 to 18.9 dB over
       the four corners.
   * - Logic: a register left out of the clear on en leaves dvalid unknown
       from power-up and high through sleep.
     - breaks the dvalid contract
     - Every register of sdm_seq is cleared asynchronously by en.
     - Planted fault seq_valid_clear against the seq_bench row.
     - Run by hand on a patched copy: 55 failures and 5999 unknown outputs.
   * - OTA1's offset figures come from one seed's 20 draws, whose sigma
       (2.8 to 2.9 mV) is 40 % above that of 200 draws (2.08 mV).
     - misstates the SNDR and density margins
     - At least 200 seeded draws a corner, or a method that fits CI and
       agrees with them, applied at three sigma at the worse sign.
     - The model bench's offsets; make model-sweeps rerun with them.
     - Run on 2026-12-24 (sources of commit 5288466, schematic), as the
       row below that takes the offsets from the devices' sensitivities:
       each sigma within 2.7 % of 200 draws at every corner, and
       make model-sweeps rerun with them.
   * - OTA1's three-sigma offset (6.2 to 6.5 mV) is twice the plan's
       3 mV, and 89 % of its variance is in the mirrors and sinks.
     - blocks density with mismatch beyond about 2 sigma
     - OTA1 chopped at half the sample rate, flipped after ph2d falls and
       before ph1 rises.
     - A project row on int1's chopped offset (at most 3 mV), a row on x1
       settled at the end of ph1, the window-start sweep.
     - Open. Not built yet.
   * - The drawn input pair's dummies sit in their own diffusion islands,
       an unseen stress offset of about 3.4 mV.
     - adds an offset that no simulation sees
     - Dummies on the shared diffusion; sa and sb written into the
       extracted netlist from the drawn diffusion.
     - A row on the extracted integrator's offset without mismatch (at
       most 0.5 mV at tt) and a planted split-dummy layout fault.
     - Open. Not built yet.
   * - The capacitor array is not common-centroid for each side's Cs/Ci,
       the summing-node tracks differ, and g is 7 % above the schematic's.
     - degrades matching; the model's g misses the drawing
     - One centroid for each side's Cs and Ci, summing nodes routed as a
       shielded pair, g taken from the extraction.
     - LVS, the extracted offset row and the model's netlist figures.
     - Open. Not built yet.
   * - The offset figures are one seed's 20 draws. That seed draws a
       sigma of 2.8 to 2.9 mV for OTA1 against 2.08 mV from 200 draws, and
       the circuit without mismatch has no systematic offset, so the
       model's 8.6 to 12.9 mV is about 40 % pessimistic and its mean term
       is sampling noise.
     - misstates the SNDR and density margins
     - Each offset's sigma from its devices' sensitivities: one copy a
       device with its gate shifted by its threshold sigma, read from the
       kit's mismatch expression; abs(nominal) + 3 sigma at the worse
       sign. 200 seeded draws a corner as a make target.
     - The model bench's offsets; make offset-population (each sigma
       within 10 % of 200 draws at each corner); make model-sweeps.
     - Run on 2026-12-24 (sources of commit 5288466, schematic):
       the bench's sigmas lie within 2.7 % of 200 draws for OTA1 in both
       modes and for the comparator at every corner, 3 sigma 6.0 to
       9.9 mV for OTA1 and 9.9 to 10.4 mV for the comparator (README
       section 5). The window-start sweep at ss_hot puts 27 and 28 of 320
       windows over 2 %FS, at up to 2.34 %FS, against 106 and 118 with one
       seed's draws.
   * - The second integrator's settling deck steps x2 by 0.78 V where the
       loop's largest step is 0.48 to 0.52 V. OTA2 slews for the whole
       window on the deck's step (24 % at ss_hot), the model applies that
       loss to every step, and on the loop's largest step OTA2 still slews
       for about 50 of 91 ns (0.84 %).
     - misstates the model; thin margin
     - The deck's step from the loop's largest, 0.52 V, and half of it;
       OTA2 with every branch at 1.5 times its current and width.
     - Project rows int2_settle_5m and int2_settle_2m5 on int2's
       settling on that step (at most 1 %, every corner, both modes).
     - Run on 2026-12-24 (model bench, sources of commit 5288466,
       schematic OTA2): at most 0.0055 % over the four corners in both
       modes (ss_cold, 5 MS/s); OTA2's phase margin 64.9 deg at least and
       its gain 53.4 dB at least over the crossings. The .ci/run on commit
       a8510e7 gave the same 0.0055 %, OTA2's current 53.8 uA at tt
       against 34.9 before, and the whole modulator's 168 uA, within the
       180 uA stretch row.
   * - The model's second integrator is a quarter weak: a least-squares
       fit of the circuit's difference equations to a 4,096-sample run at
       ss_hot gave b2 = 0.499 (x1) and 0.506 (DAC) against the model's
       0.377, which carries finding 21's 24 % as a gain loss on every
       step. Fits at ff_hot and at 2.5 MS/s also gave x2 a pole of about
       1.001.
     - misstates the model (pessimistic)
     - As finding 21; the model's settling follows the step that the loop
       makes (a slew limit and a linear error fitted to two steps, applied
       to each step). The pole studied on the block.
     - The int2 settling rows on the loop's own step; make int2-pole.
     - Run for the settling (as finding 21): the model's b2 now loses at
       most 0.0055 % on the largest step. Open for the pole: make
       int2-pole at ff_hot and tt on 2026-12-24 (schematic) gave the
       block's own pole 1160 to 1280 ppm a cycle below 1 at ff_hot and
       360 to 390 below at tt, a leak of the same order as the model's
       (700 to 820 and 460 to 590 ppm), with the comparator's strobe and
       the resonator's switches moving it by 35 and 150 ppm at most; the
       1.001 of the fits is not in int2 and its loads, its source is not
       found, and model_int2_pole stands in signoff/pending.
   * - CI repeats 8 long runs: the agreement bench ran its own copy of the
       density deck at the same corners and inputs. The clock generator is
       43 % of a long run's CPU.
     - blocks landings on a 2-core machine
     - The agreement from the density run by a post script (the locked
       row reads density.model_diff_pct); a clock generator with fewer
       devices.
     - The core-minutes of .ci/run, recorded in the README.
     - Run on commits dbc4c37 and 3485663: the agreement comes from the
       density runs and the 8 repeated runs are gone, and the clock
       generator is rebuilt from gate cells with 126 transistors and
       drivers sized for the counted loads (README sections 1 and 9).
       The .ci/runs on commits 585c61b and fa5d23b took 205 and 222
       core-minutes, with the 256-cycle runs at 86.7 and 106.5 against
       130.0; the .ci/run on commit a8510e7, with the same ngspice counts
       within 0.6 %, took 110 core-minutes, the 256-cycle runs 50.3 and
       none over 3.2, and on commit 54e5e8c 113 and 3.4. ci_budget stays
       in signoff/pending until the counts leave room for the slowest
       machine seen (222 core-minutes on the present counts).
   * - The crossing period miss is set by the bench's 0.2 ns step.
     - could hide a real period error
     - The period measured so that the step does not set it: 20 ps steps
       around each clk rise, four periods read, the shortest, the longest
       and the mean printed.
     - make crossings rerun.
     - Run on commit 3485663: every period within 0.01 ns of nominal at
       every crossing and sign-off corner (README section 7), and
       crossing_clk_period is gone from signoff/pending.
   * - The density window split a decision at each end: the deck averaged
       dout from the ph2 rise that opens the window, while dout changes at
       the strobe about 100 ns later.
     - could give a false density or agreement figure by one count
     - dout read once a period at the fall of ph2, where the decision that
       the DAC uses is settled; the model skips the decisions before the
       window's first.
     - The density rows and model_agreement from the same counted
       decisions.
     - Run on commit dbc4c37.
   * - A post script runs after every run of its deck, the mismatch samples
       and 2.5 MS/s runs included, has no header file of its own, and voids
       its run when it fails.
     - could turn the long runs red
     - The figure computed only for the 5 MS/s runs without mismatch, with
       nothing printed elsewhere; the block figures simulated with the model
       lines of the run's own deck.
     - model_agreement and the density rows from one run each; tests of
       the header and netlist that the post script builds.
     - Run on commit dbc4c37.
   * - The lock changes before the work that prints the new figure, and
       counting whole decisions can move the worst mismatch sample past
       2 %FS.
     - could leave landings red
     - The changed lock is copied at once and the row listed in
       signoff/pending until it is met; a sample that moves past the limit
       is listed with its figures.
     - signoff lock in every landing; density_mismatch.
     - Run on commit dbc4c37.
   * - OTA1 is busy in both phases, so correlated double sampling has no
       free phase and a chopper's flip disturbs x1 where int2 samples it.
     - an offset fix that cannot work as first written
     - Chopping only, flipped in the gap after ph2d falls and before ph1
       rises.
     - The settling row in both chopper states, and a row on x1 at the end
       of ph1 (at most 0.1 %).
     - Open. Not built yet.
   * - Removing the 8 repeated runs leaves about 202 core-minutes, and
       200-draw offsets at every corner would add 40 to 120 more.
     - nothing lands on 2 cores
     - CI at most 180 core-minutes once the clock generator is rebuilt;
       offsets in CI by the operating-point method, with 200-draw
       populations as make targets.
     - The README's CI table.
     - Open. The clock generator is rebuilt, the offsets come from the
       devices' sensitivities with the 200-draw populations as a make
       target (commit 5288466), and the .ci/runs on commits 585c61b,
       fa5d23b and a8510e7 took 205, 222 and 110 core-minutes with the
       same ngspice counts; ci_budget stays in signoff/pending.
   * - Neither the schematic nor Magic's extraction carries sa and sb, so
       a row meant to guard the drawing's stress cannot see it.
     - a row that passes while the layout is wrong
     - sa and sb written into the extracted netlist from the drawn
       diffusion, the row measured with the chopper held, a planted
       split-dummy fault.
     - The extracted offset row and its planted fault.
     - Open. Not built yet.
