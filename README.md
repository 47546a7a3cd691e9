# sdm

sdm is a fully differential, second-order, one-bit switched-capacitor
delta-sigma modulator for the I or Q baseband of a duty-cycled low-power
receiver on SKY130. It samples at 5 MS/s over a 100 kHz band, or, with the
`mode` pin high, at 2.5 MS/s with half the amplifier bias over a 50 kHz band.
Both modes run at an oversampling ratio of 25. With `en` low every block is
powered down and nothing is clocked. After `en` rises a wake-up sequencer
holds the integrators in reset while the bias and the common-mode loops
settle, and raises `dvalid` 16 clocks of 5 MHz later (3.25 us in the
benches, where `en` rises 50 ns before a clock edge).

## 1 Design

Two Boser-Wooley integrators (1 pF sampling and 2 pF integrating
cap_mim_m3_1 capacitors per side, bottom-plate transmission-gate switches on
nfet_01v8_lvt and pfet_01v8_lvt) feed a StrongARM comparator with a NAND SR
latch. Each integrator uses a current-mirror OTA whose mirror inputs are
shunted by PMOS current sources carrying a third of the input-branch
current, which raises the mirror gain at a given output current, with a
switched-capacitor CMFB that is preset to vcm and its reference while the
integrator is in reset. A 20 fF resonator capacitor per side samples x2 and
feeds it, crossed, into the first integrator, which moves the two
noise-transfer zeros into the band.

The clock generator is drawn from gate cells of its own (sdm_inv,
sdm_nand2, sdm_nand3, sdm_nor2 and the pass gate sdm_pass), 126
transistors in all. A NAND passes clk only while en is high, a toggle
flip-flop divides it by two, and a select that takes mode_q only while
the clock and the divider are both low switches the sample clock without
a glitch. A latch passes clk_en only while the sample clock is high, so
phase 2 never starts short. Each phase's NAND3 waits for the other
phase's delayed phase to fall, and an inverter with an 8 um NMOS sets the
lag of each delayed phase. Each driver is sized for the load that its
line drives in the two integrators, with the first one extracted, and the
top level's wire estimates. `make phase-loads` measures those loads as the
charge that each line takes on its rising edge, and the clock benches
load the generator with them (benches/clkgen_loads.inc, rounded up by
about 5 %).

```
            +---------+        +---------+        +--------+
 inp,inn -->| int1    |--x1--->| int2    |--x2--->| comp   |---> dout
            | OTA,CMFB|        | OTA,CMFB|   |    | SA+SR  |
            +---------+        +---------+   |    +--------+
              ^  ^  ^  Cg (x2, crossed) <-----+        |
              |  |  +-------------- DAC(dout) ---------+
 vrefp,vrefn -+  |                                  sdm_seq ---> dvalid
 clk, mode ------+-- clkgen (div2, 4 phases) <-- clk_en, rst
 ibias, en, mode --- bias (cascode mirror, vcm divider)
```

The pins of the top cell `sdm` are listed in the table below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for analog, clock and logic |
| vrefp, vrefn | in | references, 1.2 V and 0.6 V; full scale is +-0.6 V differential |
| ibias | in | 5 uA into the pin; the pin is opened in power-down |
| clk | in | 5 MHz clock |
| en | in | asynchronous enable, low for power-down |
| mode | in | 0 for 5 MS/s, 1 for 2.5 MS/s with half bias |
| inp, inn | in | differential input, common mode 0.9 V |
| dout | out | one-bit output, 1 when the input exceeds the fed-back level |
| dvalid | out | high once the loop runs after wake-up |

The sources are laid out as follows.

| Folder | Content |
|---|---|
| cells/ | leaf cells in xschem: sdm_ota1, sdm_ota2, sdm_cmfb, sdm_comp, sdm_clkgen, sdm_bias, sdm_tg, and the clock generator's gate cells with their symbols |
| spice/ | upper levels in SPICE: sdm_sampler, sdm_int1, sdm_int2 and the top cell sdm |
| layout/ | Magic Tcl scripts that draw sdm_tg, sdm_ota1, sdm_cmfb and the first integrator sdm_int1 |
| rtl/ | the wake-up sequencer sdm_seq in SystemVerilog |
| model/ | the real-number model of the modulator in SystemVerilog, and the top level that runs it |
| flow/ | the sequencer's settings, constraints and script for the kit's OpenROAD flow |
| scripts/ | synthesis of the sequencer onto sky130_fd_sc_hd cells as a SPICE netlist, the model's block simulations, runs, SNDR and sweeps, the density bench's comparison of the model with the transistors, the comparison of density runs, the join of extracted fingers, the plots, the datasheet's tables, the core-minutes of a sign-off run |
| benches/ | ngspice decks, one per figure group, the model's block decks in benches/model, and the co-simulated view of the sequencer |
| signoff/ | sign-off configurations (the modulator, and the drawn first integrator), the locked limits and the pending list |
| crossings/ | the configuration of the corner crossings, which CI does not run |
| studies/ | the configuration of the block studies outside CI: the offsets' population and the second integrator's pole |
| tests/ | the project's own tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures and the datasheet's plots |

## 2 Results

The table gives the worst value over the corners and modes that each row
names, from two runs of `.ci/run` (`signoff run signoff/sdm.toml`). The
schematic column is the run on commit e9fb029, with every block from its
schematic and estimated wire loads, the previous clock generator and the
previous OTA2. The
extracted column is the run on commit a8510e7, with the clock generator
rebuilt from gate cells (section 1) and OTA2's branches scaled by 1.5
(section 5), where every whole-modulator deck
simulates the first integrator as Magic extracted it from its layout
(capacitance only, with the fingers of each device joined, section 4) and
every other block from its schematic. Its 256-cycle runs count the 256
decisions of the window (section 5), and its model is fed by block
simulations of the schematic blocks and the extracted first integrator
(section 5). The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C),
ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). In the 256-cycle density
runs the sequencer's logic was co-simulated in Icarus (section 3), with its
output drivers on transistors; every other figure has every cell on
transistors. A block bench (the OTAs) does not include the integrator, so
it has no extracted figure; the OTA rows of the schematic column come from
the run on commit a8510e7, with the rebuilt OTA2.

| Figure | Limit | Schematic, worst | Where | Extracted first integrator, worst | Where |
|---|---|---|---|---|---|
| SNDR, 5 MS/s, -6 dBFS, model | at least 50 dB (stretch 54 dB) | | | 52.69 dB | tt |
| SNDR, 2.5 MS/s, -6 dBFS, model | at least 50 dB (stretch 54 dB) | | | 52.39 dB | ff_hot |
| Model against transistors, 256-cycle density | at most 2 %FS | | | 0.78 %FS | tt and ss_cold, both inputs |
| First-OTA DC gain | at least 45 dB | 51.8 dB | ff_hot, mode 0 | block bench | |
| First-OTA phase margin in its integration network | at least 60 deg | 64.9 deg | ss_cold, mode 0 | block bench | |
| Second-OTA phase margin in its integration network | at least 60 deg | 69.3 deg | tt, mode 0 | block bench | |
| First-integrator settling error, 5 MS/s (judged on the extracted layout) | at most 0.1 % | 0.0016 % | tt | 0.0012 % | ss_cold |
| 256-cycle density error, +-0.5 FS, tt, both modes | at most 2 %FS | 0.78 %FS | tt, mode 0, +0.5 FS | 0.78 %FS | tt, +0.5 FS in both modes, -0.5 FS at 2.5 MS/s |
| 256-cycle density error, +-0.5 FS, 5 MS/s, every corner | at most 2 %FS | 0.78 %FS | tt, ss_hot and ff_hot | 0.78 %FS | tt and ss_cold at +0.5 FS, ss_hot and ff_hot at -0.5 FS |
| 256-cycle density error with mismatch, 5 samples | at most 2 %FS | 1.56 %FS | tt, +0.5 FS, sample 4 | 1.56 %FS | tt, -0.5 FS, sample 3 |
| Enable to data-valid | at most 4 us | 3.25 us | ss_cold, mode 1 | 3.252 us | ss_cold, mode 0 |
| First-OTA output common mode at data-valid | at most 10 mV | 5.5 mV | tt, mode 0 | 7.4 mV | ss_hot, mode 1 |
| Second-OTA output common mode at data-valid | at most 10 mV | 5.3 mV | ss_cold, mode 1 | 5.0 mV | ss_hot, mode 1 |
| Supply current, 5 MS/s, VDD plus ibias | at most 300 uA (stretch 180 uA) | 148 uA | tt, mode 0 | 168 uA | tt, mode 0 |
| Power-down current, clock running | at most 2 uA | 0.015 uA | ff_hot, mode 0 | 0.015 uA | ff_hot, both modes |

The run on commit a8510e7 also holds the project's own rows of
signoff/sdm.toml, all met: the second OTA's gain (56.2 dB at least), the
second integrator's settling on the loop's largest step (0.0055 % at most,
ss_cold, 5 MS/s, model bench), the
CMFB's settling from its preset (0.395 us), vcm at the end of the reset
within 11.7 mV of the references' mid-point (ss_cold, 2.5 MS/s; the
divider is open in power-down), the references' current asleep
(0.00047 uA at most, ff_hot), the sample rate and the loop's mean output
over 30 samples after data-valid at every corner in both modes, the
256-cycle runs' data-valid time (3.2508 to 3.2512 us) and mean period
(within 0.0003 ns of 200 or 400 ns), the enable glitch, sleep and second
wake-up of the whole modulator, the bias currents and start-up, the
sequencer's timing and leakage on kit-cell transistors, the comparator's
decision time (1.23 ns), sign and offset (-10.7 mV three sigma over 20
samples), and the clock generator's non-overlaps (1.29 ns at least, at
ff_hot), lags, window (94.1 ns at least, at ss_cold), period, strobe, DAC
lines, power-down and mode changes. The wakeup deck prints the
references' current in operation: 18.3 uA at tt in 5 MS/s mode and
17.2 uA in 2.5 MS/s mode, 15.1 to 19.9 uA over the corners. The clock
generator draws 12.6 uA at tt with its counted loads, within the plan's
15 uA. Open items are listed, with their reasons, in signoff/pending.

The table below holds every row of signoff/sdm.toml at each corner, as the
worst value over the modes, inputs and samples that the row names, from
the `.ci/run` on commit a8510e7. Its source column names the netlist: the
schematic of every block, the same with the first integrator extracted
(extracted int1), or the model. The sequencer's rows come from its RTL and
from its routed netlist (section 6).

<!-- results begin -->
<!-- written by scripts/datasheet_tables.py from the run of .ci/run on commit a8510e7 -->

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| sndr_5m | at least 50 dB | 52.69 | 52.73 | 52.71 | 52.85 | model (extracted int1) |
| sndr_2m5 | at least 50 dB | 52.66 | 52.91 | 52.75 | 52.39 | model (extracted int1) |
| sndr_5m_stretch (stretch) | at least 54 dB | 52.69 | 52.73 | 52.71 | 52.85 | model (extracted int1) |
| sndr_2m5_stretch (stretch) | at least 54 dB | 52.66 | 52.91 | 52.75 | 52.39 | model (extracted int1) |
| model_agreement | at most 2 %FS | 0.7812 | 0.7812 | 0 | 0 | model and extracted int1 |
| ota1_gain | at least 45 dB | 55.04 | 54.97 | 51.99 | 51.79 | schematic |
| ota1_stability | at least 60 deg | 67.49 | 64.91 | 70.91 | 70.89 | schematic |
| ota2_stability | at least 60 deg | 69.29 | 69.29 | 72.9 | 73.56 | schematic |
| settling | at most 0.1 % | 0 | 0.001223 | 4.437e-05 | 0.0004372 | extracted int1 |
| density_tt | at most 2 %FS | 0.7812 |  |  |  | extracted int1 |
| density | at most 2 %FS | 0.7812 | 0.7812 | 0.7812 | 0.7812 | extracted int1 |
| density_mismatch | at most 2 %FS | 1.562 |  |  |  | extracted int1 |
| data_valid | at most 4 us | 3.251 | 3.252 | 3.252 | 3.251 | extracted int1 |
| cm1_wakeup | at most 10 mV | 4.134 | 5.536 | 7.395 | 2.02 | extracted int1 |
| cm2_wakeup | at most 10 mV | 2.617 | 3.517 | 4.985 | 1.408 | extracted int1 |
| supply_current | at most 300 uA | 167.8 |  |  |  | extracted int1 |
| supply_current_stretch (stretch) | at most 180 uA | 167.8 |  |  |  | extracted int1 |
| powerdown_current | at most 2 uA |  |  |  | 0.01494 | extracted int1 |
| seq_bench | at most 0 | 0 |  |  |  | RTL |
| seq_reset | at most 0 | 0 |  |  |  | RTL |
| seq_route | at most 0 | 0 |  |  |  | routed netlist |
| seq_setup_slow | at least 0 ns | 19.5 |  |  |  | routed netlist |
| seq_hold_slow | at least 0 ns | 0.63 |  |  |  | routed netlist |
| seq_setup_fast | at least 0 ns | 19.86 |  |  |  | routed netlist |
| seq_hold_fast | at least 0 ns | 0.155 |  |  |  | routed netlist |
| ota2_gain | at least 40 dB | 59.97 | 59.07 | 56.23 | 56.7 | schematic |
| density_valid | at least 3.15 and at most 3.35 us | 3.251 | 3.251 | 3.251 | 3.251 | extracted int1 |
| density_valid_modes | at least 3.15 and at most 3.35 us | 3.251 |  |  |  | extracted int1 |
| density_period | at least -0.1 and at most 0.1 ns | 0.0001367 | -0.0002148 | -0.000125 | -1.172e-05 | extracted int1 |
| density_period_modes | at least -0.1 and at most 0.1 ns | 0.0001953 |  |  |  | extracted int1 |
| cmfb_settling | at most 2 us | 0.395 | 0.395 | 0.395 | 0.395 | schematic |
| vcm_wakeup | at most 30 mV | 6.717 | 11.69 | 9.743 | 3.3 | extracted int1 |
| reference_powerdown | at most 0.1 uA |  |  |  | 0.0004747 | extracted int1 |
| wakeup_rate | at most 1 % | 8.333e-05 | 0.0006667 | 4.167e-05 | 0.0001 | extracted int1 |
| wakeup_loop | at most 20 %FS | 3.333 | 3.333 | 3.333 | 3.333 | extracted int1 |
| rewake_glitch_drop | at most 20 ns | 0.679 |  |  | 0.488 | extracted int1 |
| rewake_glitch_valid | at most 4 us | 3.251 |  |  | 3.251 | extracted int1 |
| rewake_sleep_drop | at most 20 ns | 0.68 |  |  | 0.49 | extracted int1 |
| rewake_sleep_low | at most 0.1 V | 4.459e-05 |  |  | 9.613e-05 | extracted int1 |
| rewake_second_valid | at most 4 us | 3.251 |  |  | 3.251 | extracted int1 |
| bias_current | at least 4.75 and at most 5.25 uA | 5.036 | 4.94 | 4.988 | 5.106 | schematic |
| bias_sink_current | at least 4.75 and at most 5.25 uA | 4.971 | 4.908 | 4.947 | 5.008 | schematic |
| bias_current_half | at least 2.375 and at most 2.625 uA | 2.521 | 2.473 | 2.497 | 2.563 | schematic |
| bias_sink_current_half | at least 2.375 and at most 2.625 uA | 2.489 | 2.459 | 2.478 | 2.506 | schematic |
| bias_startup | at most 1 us | 0.203 | 0.1959 | 0.2151 | 0.2104 | schematic |
| bias_off_current | at most 0.2 uA | 4.86e-05 | 3.05e-05 | 0.0001426 | 0.002781 | schematic |
| sequencer_valid | at least 3.2 and at most 3.45 us | 3.301 | 3.302 | 3.302 | 3.301 | schematic |
| sequencer_off_current | at most 0.3 uA | 0.0006206 | 0.0004409 | 0.0005952 | 0.00667 | schematic |
| comp_delay | at most 20 ns | 0.8161 | 1.234 | 1.081 | 0.6319 | schematic |
| comp_sign | at most 0 | 0 | 0 | 0 | 0 | schematic |
| comp_offset | at least -15 and at most 15 mV | -10.69 |  |  |  | schematic |
| clk_nonoverlap12 | at least 1 ns | 1.8 | 2.854 | 2.553 | 1.314 | schematic |
| clk_nonoverlap21 | at least 1 ns | 1.78 | 2.869 | 2.561 | 1.293 | schematic |
| clk_gap12 | at least 1 ns | 1.8 | 2.85 | 2.55 | 1.31 | schematic |
| clk_gap21 | at least 1 ns | 1.78 | 2.86 | 2.56 | 1.29 | schematic |
| clk_lag1 | at least 2 and at most 4 ns |  |  |  | 2.579 | schematic |
| clk_lag2 | at least 2 and at most 4 ns |  |  |  | 2.823 | schematic |
| clk_window | at least 85 ns | 96.25 | 94.12 | 94.79 | 97.33 | schematic |
| clk_period | at least -0.1 and at most 0.1 ns | -6.537e-13 | -0.01 | -0.01 | -6.537e-13 | schematic |
| clk_strobe | at least 0 and at most 2 ns | 0.28 | 0.515 | 0.459 | 0.211 | schematic |
| clk_dac | at most 0 | 0 | 0 | 0 | 0 | schematic |
| clk_current | at most 25 uA | 12.58 |  |  |  | schematic |
| clk_current_budget (stretch) | at most 15 uA | 12.58 |  |  |  | schematic |
| clk_powerdown | at most 0.1 uA |  |  |  | 0.004034 | schematic |
| clk_off_low | at most 0.1 V | 4.328e-05 | 4.976e-05 | 5.279e-05 | 4.306e-05 | schematic |
| clk_mode_ph1 | at least 85 ns | 96.41 | 94.28 | 94.76 | 97.48 | schematic |
| clk_mode_ph2 | at least 85 ns | 96.26 | 94.15 | 94.82 | 97.27 | schematic |
| clk_mode_off | at most 0.1 V | 0.0002273 | 0.0002319 | 0.0002307 | 0.0001681 | schematic |
| int2_settle_5m | at most 1 % | 0.0005393 | 0.005478 | 0.001891 | 0.0006538 | model (extracted int1) |
| int2_settle_2m5 | at most 1 % | 0.0004033 | 0.0002503 | 0.0004809 | 0.0005949 | model (extracted int1) |
<!-- results end -->

## 3 Sequencer views

The sequencer has two views in the whole-modulator decks. In the wakeup,
rewake and powerdown decks its 48 kit cells are transistors. In the
256-cycle density deck the synthesised sdm_seq_logic runs in Icarus on the
kit's Verilog cell models through ngspice's d_cosim, and the five buf_4
output drivers stay transistors behind bridges that switch at half the
corner's vdd. That view runs at trtol = 2, against trtol = 1 with
transistors, and took a 256-cycle run from 10.5 to 14 core-minutes down
to 2.9 to 4.0 in the run on commit e9fb029. Its Icarus bench in the project's tests starts with `en` low
from time zero and fails on any unknown output.

Both views were run at every corner, in both modes and at both inputs
(`make density-kit`, then the `signoff sim` command of
`make density-compare`, on commit e9fb029 of 2026-12-23, schematic). The
table below gives the co-simulated view less the transistors, and the
counts of ones over the 256 periods of each.

| Corner | Mode | Input (FS) | clk_en (ns) | rst (ns) | dvalid (ns) | Ones, transistors | Ones, co-simulated |
|---|---|---|---|---|---|---|---|
| tt | 0 | +0.5 | +0.31 | 0.00 | -0.1 | 192 | 191 |
| tt | 0 | -0.5 | +0.31 | 0.00 | 0.0 | 64 | 64 |
| tt | 1 | +0.5 | +0.32 | 0.00 | 0.0 | 191 | 192 |
| tt | 1 | -0.5 | +0.32 | 0.00 | 0.0 | 65 | 64 |
| ss_cold | 0 | +0.5 | +0.15 | -0.50 | -0.5 | 191 | 192 |
| ss_cold | 0 | -0.5 | +0.15 | -0.50 | -0.5 | 65 | 64 |
| ss_cold | 1 | +0.5 | +0.11 | -0.50 | -0.6 | 191 | 192 |
| ss_cold | 1 | -0.5 | +0.11 | -0.50 | -0.6 | 65 | 65 |
| ss_hot | 0 | +0.5 | +0.10 | -0.40 | -0.5 | 191 | 191 |
| ss_hot | 0 | -0.5 | +0.11 | -0.40 | -0.5 | 65 | 65 |
| ss_hot | 1 | +0.5 | +0.11 | -0.50 | -0.5 | 191 | 191 |
| ss_hot | 1 | -0.5 | +0.12 | -0.50 | -0.5 | 64 | 64 |
| ff_hot | 0 | +0.5 | +0.40 | 0.00 | +0.2 | 192 | 192 |
| ff_hot | 0 | -0.5 | +0.40 | 0.00 | +0.2 | 64 | 65 |
| ff_hot | 1 | +0.5 | +0.40 | 0.00 | +0.1 | 191 | 191 |
| ff_hot | 1 | -0.5 | +0.40 | 0.00 | +0.1 | 65 | 65 |

Every run gave the same data-valid cycle, edges within 0.5 ns, counts
within one, mean periods within 0.002 ns and the same verdict, which is
the rule for keeping a setting. The same comparison at trtol = 3 lost one
ph2 pulse at ff_hot in 2.5 MS/s mode at +0.5 FS, so that setting was
dropped.

The mismatch samples of the sign-off (5 at tt, 5 MS/s, both inputs) were
also run with every cell on transistors, with the same seeds, by the
`signoff sim` command that is now the second step of `make density-kit`
(sources of commit e9fb029, schematic). Every sample's count of
ones lies within one of the co-simulated run's, and both views give a worst
of 1.56 %FS at +0.5 FS (samples 2 and 5 on transistors, sample 4
co-simulated), so no verdict changes. Those 12 runs took 135 core-minutes.

With the extracted first integrator the 256-cycle runs took up to 5.0
core-minutes in the `.ci/run` on commit b2a7fd1 (section 9), so two looser
solver tolerances were tried in the co-simulated deck, each against the
deck at reltol = 2e-3 by the `signoff sim` commands of
`make density-settings`: the reference in a clean clone of commit b2a7fd1
built by its `.ci/run`, the candidate on the same sources with only the
deck's reltol changed. At reltol = 5e-3 (45 % fewer iterations) both runs
at tt in 2.5 MS/s mode lost ph2 pulses and gave no density. At reltol =
3e-3 (a quarter fewer iterations) every phase was kept, but one run gave
two more ones, so that setting fails the rule too (table below; its
mismatch samples were not run). The deck stays at reltol = 2e-3.

| Corner | Mode | Input (FS) | clk_en (ns) | rst (ns) | dvalid (ns) | Ones, 2e-3 | Ones, 3e-3 | Agrees |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | +0.5 | -0.01 | +0.10 | +0.0 | 191 | 191 | yes |
| tt | 0 | -0.5 | -0.02 | +0.10 | +0.0 | 64 | 64 | yes |
| tt | 1 | +0.5 | -0.02 | +0.00 | +0.0 | 191 | 191 | yes |
| tt | 1 | -0.5 | +0.00 | +0.00 | +0.0 | 64 | 64 | yes |
| ss_cold | 0 | +0.5 | -0.05 | +0.00 | -0.1 | 191 | 192 | yes |
| ss_cold | 0 | -0.5 | -0.05 | -0.10 | -0.1 | 64 | 65 | yes |
| ss_cold | 1 | +0.5 | -0.05 | +0.10 | -0.1 | 191 | 192 | yes |
| ss_cold | 1 | -0.5 | -0.05 | +0.10 | -0.1 | 64 | 65 | yes |
| ss_hot | 0 | +0.5 | +0.03 | -0.10 | +0.0 | 190 | 192 | no: ones |
| ss_hot | 0 | -0.5 | +0.05 | +0.00 | +0.0 | 64 | 64 | yes |
| ss_hot | 1 | +0.5 | +0.01 | -0.10 | +0.0 | 191 | 192 | yes |
| ss_hot | 1 | -0.5 | +0.02 | -0.10 | +0.0 | 64 | 64 | yes |
| ff_hot | 0 | +0.5 | -0.13 | +0.00 | -0.1 | 192 | 192 | yes |
| ff_hot | 0 | -0.5 | -0.10 | +0.00 | -0.1 | 65 | 65 | yes |
| ff_hot | 1 | +0.5 | -0.10 | +0.00 | +0.0 | 191 | 191 | yes |
| ff_hot | 1 | -0.5 | -0.10 | +0.00 | +0.0 | 64 | 64 | yes |

The counts of ones in the two tables above were taken from the mean of
dout over the window, which splits the first and the last decision at the
strobe. From commit dbc4c37 the deck reads dout once in each of the
window's 256 ph2 phases, at the fall of ph2.

With the clock generator rebuilt from gate cells (section 1), both views
were run again at every corner, in both modes and at both inputs, with
that count: the grid's `signoff sim` command of `make density-kit`, then
that of `make density-compare`, on the sources of commit 3485663 before
they were committed (schematic, first integrator extracted). Those runs
used a SPICE netlist of the generator's 126 transistors written before
the schematic was drawn, which netgen matched device for device with the
schematic's netlist. The table below is the comparison script's output.
Every run agrees, with edges within 0.6 ns, counts within one and mean
periods within 0.001 ns. The mismatch samples were not run on transistors
again, and the comparison of solver settings was not repeated.

| Corner | Mode | Input | Clock enable (ns) | Reset (ns) | Data valid (ns) | Period (ns) | Reference ones | Candidate ones | Reference error (%FS) | Candidate error (%FS) | Agrees |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | +0.5 | +0.31 | +0.00 | +0.0 | +0.000 | 192 | 191 | 0 | 0.78125 | yes |
| tt | 0 | -0.5 | +0.31 | +0.00 | +0.0 | -0.000 | 65 | 65 | 0.78125 | 0.78125 | yes |
| tt | 1 | +0.5 | +0.31 | +0.10 | +0.0 | +0.000 | 191 | 191 | 0.78125 | 0.78125 | yes |
| tt | 1 | -0.5 | +0.31 | +0.10 | +0.0 | +0.000 | 65 | 65 | 0.78125 | 0.78125 | yes |
| ss_cold | 0 | +0.5 | +0.16 | -0.50 | -0.6 | -0.000 | 191 | 192 | 0.78125 | 0 | yes |
| ss_cold | 0 | -0.5 | +0.13 | -0.50 | -0.5 | +0.000 | 64 | 65 | 0 | 0.78125 | yes |
| ss_cold | 1 | +0.5 | +0.14 | -0.60 | -0.6 | +0.001 | 192 | 192 | 0 | 0 | yes |
| ss_cold | 1 | -0.5 | +0.16 | -0.60 | -0.6 | +0.000 | 65 | 65 | 0.78125 | 0.78125 | yes |
| ss_hot | 0 | +0.5 | +0.03 | -0.50 | -0.4 | -0.000 | 192 | 192 | 0 | 0 | yes |
| ss_hot | 0 | -0.5 | +0.03 | -0.50 | -0.4 | +0.000 | 64 | 65 | 0 | 0.78125 | yes |
| ss_hot | 1 | +0.5 | +0.03 | -0.40 | -0.4 | -0.000 | 191 | 191 | 0.78125 | 0.78125 | yes |
| ss_hot | 1 | -0.5 | +0.03 | -0.40 | -0.4 | -0.000 | 65 | 65 | 0.78125 | 0.78125 | yes |
| ff_hot | 0 | +0.5 | +0.35 | +0.20 | +0.2 | -0.000 | 192 | 192 | 0 | 0 | yes |
| ff_hot | 0 | -0.5 | +0.35 | +0.20 | +0.1 | -0.000 | 65 | 65 | 0.78125 | 0.78125 | yes |
| ff_hot | 1 | +0.5 | +0.35 | +0.20 | +0.1 | -0.000 | 191 | 191 | 0.78125 | 0.78125 | yes |
| ff_hot | 1 | -0.5 | +0.35 | +0.20 | +0.1 | -0.000 | 65 | 65 | 0.78125 | 0.78125 | yes |

## 4 Layout of the first integrator

The first integrator sdm_int1 is drawn by Magic Tcl scripts in layout/,
which place and wire every shape explicitly: sdm_tg (one transmission
gate, 2.4 x 23.4 um), sdm_ota1 (37.45 x 36.35 um, six finger rows; the
input pair is 4 + 4 fingers of 7.5/2 um in the order AABBBBAA between
dummies, the mirror pairs interdigitated with dummies at both ends),
sdm_cmfb (34 x 24.45 um, its four 100 fF MIM capacitors mirrored about the
cell's centre line) and the top cell sdm_int1 (218.65 x 161.82 um,
35382 um2). Its capacitor array is five by four 1 pF cap_mim_m3_1 units
from the kit's device generator: the six live units (Ci2n, Csn, Ci2p above
Ci1p, Csp, Ci1n), each p unit point-symmetric to its n twin about the
array's centre, in the middle two rows, ringed by 14 dummies tied to vss.
The 20 switches of the sampler, DAC, resonator and reset stand in one row
above the array, p side on the left and n side mirrored on the right, with
the two 20 fF resonator capacitors above it, and the OTA and CMFB at the
right. Every port is labelled on metal in the top cell. The picture below
(doc/sdm_int1_layout.png) is made by `make plots` with
scripts/layout_png.py.

![sdm_int1 layout](doc/sdm_int1_layout.png)

`signoff run signoff/int1.toml` (in the `.ci/run` on commit b2a7fd1)
found no error in KLayout's DRC deck or in Magic's full rules, and LVS
matched 97 devices and 27 ports. Magic's extraction holds 1536 fF of
wiring capacitance (no resistance). Each finger and dummy of the drawing
is a device of its own in Magic's netlist, 144 transistors against the
schematic's 85; `make extract` joins the fingers of each device into one
device with nf fingers and drops the dummies, whose gates are tied off
(scripts/merge_fingers.py), and the sign-off checks that the joined
netlist matches the schematic before every deck of signoff/sdm.toml
simulates it. The same configuration's row int1_charge_gain, the
integrator's step response Cs/Ci on the extracted netlist, gave 0.4937 to
0.4956 over tt, ss_cold and ff_hot (limit 0.49 to 0.51), and the area row
35382 um2 against a budget of 40000 um2. Magic extracts about 5 % of each
MIM capacitor again as plate-to-plate wiring; every unit gets the same
share, so the ratios keep.

Four planted faults guard the drawing, the circuit, the model and the
logic, each a patch in tests/faults/ that the sign-off applies to a copy.
int1_output_via leaves out the via stack from the OTA's outp to the
integrating capacitors, and LVS caught it. ota1_tail_width writes the
first OTA's tail as W = 6 um for 24 um in the schematic and the layout
alike, so that LVS still matches, and the settling row caught it with
errors of 40 % to 2108 % over the four corners (both in the `.ci/run` on
commit b2a7fd1). int1_one_ci_unit draws one integrating unit per side for
two, again in the schematic and the layout alike, so that Cs/Ci becomes 1,
and the model's SNDR fell to 17.6 to 18.9 dB over the four corners in a
`signoff sim` of the model bench on the patched sources (2026-12-24).
seq_valid_clear leaves the sequencer's valid register out of the clear on
`en`, and seq_bench counted 55 failures and 5999 unknown outputs in a run
by hand on a patched copy.

## 5 Model

The modulator's SNDR comes from a real-number model in SystemVerilog
(model/sdm_model.sv), run in Icarus, whose parameters come from block
simulations at the same corner. The model holds the two delaying
integrators with their difference equations, x1[n+1] = p1 x1[n] +
b1 (u[n] + e1[n] + offset - v[n]) - g x2[n] and x2[n+1] = p2 x2[n] +
b2 (x1[n] + e2[n] - v[n]), each clipped at its output limit, with the
one-bit quantizer v[n] = sign(x2[n] + comparator offset) times the full
scale. The leak p and the charge gain b follow from the OTA's gain in its
feedback network, which the model interpolates at the integrator's present
output level, and b also carries the settling error. e1 and e2 are
Gaussian from a seeded generator, scaled from the in-band noise figures.

The sign-off's `model` bench (scripts/model_bench.py) runs the decks in
benches/model through the corner's models and the listed cells, with the
first integrator extracted, in both modes:

| Deck | Figure | How it is taken |
|---|---|---|
| clkgen, bias | phase edges, bias currents | the clock generator and bias cell at the corner, for the other decks' phases and currents |
| ota1_gain, ota2_gain | gain across the swing, output limit | DC sweep of each OTA with the bias cell's currents and a servo on its CMFB input; the limit is the output level where the incremental gain falls to 20 dB |
| settle_int1, settle_int2 | settling error | each integrator's largest step, at the end of its phase against the value when the phase is held 1 us longer; int1 extracted, int2 loaded by the comparator and the resonator, on the loop's largest x2 step (0.52 V) and on half of it |
| ota1_noise, ota2_noise | in-band noise | .noise in the integration network from fs/65536 to the band edge, referred to the integrator's input (an estimate: ngspice has no periodic noise analysis) |
| offset_ota1, offset_comp | offsets | the nominal OTA1 follower and comparator servo, and a copy for each device with its gate shifted by its threshold sigma from the kit's mismatch expression (4 sigmas in the comparator); the root sum of the changes is the sigma, applied as abs(nominal) + 3 sigma |
| netlist | a1, a2, g | the capacitors of the simulated netlists, with the kit's area and edge capacitance |

The second integrator's settling deck steps x2 by 0.52 V, the ideal
loop's largest step (the largest from -1 to -3 dBFS), and, in a second
copy, by half of it. The bench fits a slew limit and a linear error to the
two: a step beyond the limit (slew rate times time constant) slews for one
time constant per limit of extra step and then settles linearly. The model
applies to each step that it makes the error of that step
(settling_error in model/sdm_model.sv), where it applied the deck's one
figure to every step before. The project rows int2_settle_5m and
int2_settle_2m5 hold the error on the largest step at 1 % at most at every
corner.

The offsets come from each device's sensitivity. The kit draws each
transistor's mismatch once, as a shift of its threshold, and
scripts/model_params.py reads that shift's sigma for each device from the
kit's own expression at the corner. The offset decks hold the nominal cell
and one copy for each device with its gate driven through a source of that
sigma (four sigmas in the comparator, so that the servo's readout of a few
tenths of a millivolt is a small part of each change); the root sum of the
changes is the offset's sigma, and abs(nominal) + 3 sigma is applied at
the worse sign. Every device of OTA1 is shifted, and the comparator's 11
devices on its latch's nodes. A copy whose input transistor is shifted
must read its own shift back within 5 %. `make offset-population`
(studies/sdm_studies.toml, outside CI) draws the kit's mismatch into 200
OTA1 followers in each mode (ten seeds of 20) and 200 comparator servos
(twenty seeds of 10), each copy its own instance, at each corner, runs the
bench's own decks beside them, and holds the difference of the bench's
sigma from the draws' within 10 %. Its run on 2026-12-24 (schematic cells,
sources of commit 5288466) gave the table below; every difference
lies within 2.7 %. The draws' means, about 0.2 mV for OTA1 at every corner
with the same seeds, lie within 1.5 standard errors of zero (sigma over
the square root of 200, 0.15 mV); the circuit without mismatch has no
offset.

| Corner | Offset | Draws: mean (mV) | Draws: sigma (mV) | Draws: 3 sigma (mV) | Bench: abs(nominal) (mV) | Bench: sigma (mV) | Bench: 3 sigma (mV) | Difference of sigma |
|---|---|---|---|---|---|---|---|---|
| tt | OTA1, 5 MS/s | 0.16 | 2.08 | 6.26 | 0.00 | 2.04 | 6.14 | -1.9 % |
| tt | OTA1, 2.5 MS/s | 0.18 | 2.20 | 6.60 | 0.00 | 2.16 | 6.49 | -1.6 % |
| tt | comparator | -0.16 | 3.27 | 9.82 | 0.11 | 3.36 | 10.07 | +2.6 % |
| ss_cold | OTA1, 5 MS/s | 0.17 | 2.02 | 6.07 | 0.00 | 2.00 | 6.01 | -0.9 % |
| ss_cold | OTA1, 2.5 MS/s | 0.18 | 2.12 | 6.37 | 0.00 | 2.10 | 6.32 | -0.8 % |
| ss_cold | comparator | -0.16 | 3.22 | 9.67 | 0.00 | 3.30 | 9.89 | +2.3 % |
| ss_hot | OTA1, 5 MS/s | 0.17 | 2.19 | 6.58 | 0.00 | 2.14 | 6.42 | -2.4 % |
| ss_hot | OTA1, 2.5 MS/s | 0.18 | 2.29 | 6.87 | 0.00 | 2.24 | 6.72 | -2.2 % |
| ss_hot | comparator | -0.15 | 3.41 | 10.22 | 0.08 | 3.46 | 10.37 | +1.4 % |
| ff_hot | OTA1, 5 MS/s | 0.19 | 2.86 | 8.58 | 0.00 | 2.91 | 8.73 | +1.7 % |
| ff_hot | OTA1, 2.5 MS/s | 0.22 | 3.27 | 9.82 | 0.00 | 3.29 | 9.88 | +0.6 % |
| ff_hot | comparator | -0.16 | 3.30 | 9.90 | 0.11 | 3.39 | 10.16 | +2.6 % |

The largest shares of OTA1's sigma come from its mirror diodes M3 (1.0 mV
each at tt, 5 MS/s), its mirror outputs M5 (0.71 mV), its sinks M7
(0.56 mV) and its input pair (0.43 mV); the comparator's from its input
pair (2.2 mV) and its latch's cross-coupled nfets (0.8 mV).

Least-squares fits of the circuit's difference equations to long
transistor records at ff_hot and in 2.5 MS/s mode gave x2 a pole of about
1.001, growth of 0.1 % a cycle, which the model does not have (design
review, finding 25). `make int2-pole` (studies/sdm_studies.toml,
benches/model/pole_int2.sp, outside CI) clocks six copies of the second
integrator from the clock generator with the DAC level held, each with x1
50 mV above or below it, so that x2 ramps by 25 mV a cycle for 24 cycles,
and fits x2[n+1] = p x2[n] + k to half the difference of each pair. One
pair is loaded as in the loop, one has its comparator held in precharge
and one has no resonator switching. Its run on 2026-12-24 (schematic,
sources of commit 5288466) gave p - 1 in ppm a cycle:

| Corner | Mode | As in the loop | Comparator not strobed | No resonator | Model's leak over 0.075 to 0.6 V |
|---|---|---|---|---|---|
| tt | 5 MS/s | -390 | -377 | -381 | -504 to -591 |
| tt | 2.5 MS/s | -361 | -354 | -361 | -438 to -497 |
| ff_hot | 5 MS/s | -1162 | -1167 | -1229 | -733 to -821 |
| ff_hot | 2.5 MS/s | -1280 | -1314 | -1430 | -678 to -741 |

The block leaks, as the model does from OTA2's gain in its feedback
network, by a few hundred ppm more or less than the model; the
comparator's kickback and the resonator's sampling move the pole by
35 and 150 ppm at most. The growth of the fits is therefore not in the
second integrator and its loads, and its source is not found yet: it
stands in signoff/pending as model_int2_pole. Its runs took 12.7 core-minutes at
ff_hot and 12.2 at tt, both modes each, on a loaded machine.

kT/C noise is taken as 4kT/Cs per sample, in band 1/25 of it. The model
then runs 65,536 samples after 512 of warm-up with a -6 dBFS tone on bin
261 (19.9 kHz at 5 MS/s, below a third of the band, so that its third
harmonic counts), for each of the four sign combinations of the two
offsets, and scripts/sndr.py takes the SNDR with a Hann window over the
band (bins 3 to 1310, the tone's bin and two either side as signal). The
worst combination is the row's figure. The bench also prints the ideal
loop on the same tone, without and with the resonator.

The table below gives the main block figures in 5 MS/s mode and the SNDR in
both modes at each corner, from the `.ci/run` on commit a8510e7 (model fed by
the schematic blocks and the extracted first integrator).

<!-- model begin -->
<!-- written by scripts/datasheet_tables.py from the run of .ci/run on commit a8510e7 -->

| Corner | OTA1 gain (dB) | x1 limit (V) | int2 settling (%) | OTA1 noise estimate (uV) | kT/C estimate (uV) | int1 offset (mV) | comparator offset (mV) | SNDR 5 MS/s (dB) | SNDR 2.5 MS/s (dB) | ideal loop (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 55.0 | 1.52 | 0.00 | 89 | 26 | 6.1 | 10.2 | 52.69 | 52.66 | 53.35 |
| ss_cold | 55.0 | 1.29 | 0.01 | 83 | 21 | 6.0 | 9.9 | 52.73 | 52.91 | 53.35 |
| ss_hot | 52.0 | 1.22 | 0.00 | 95 | 27 | 6.4 | 10.5 | 52.71 | 52.75 | 53.35 |
| ff_hot | 51.8 | 1.51 | 0.00 | 111 | 30 | 8.7 | 10.3 | 52.85 | 52.39 | 53.35 |
<!-- model end -->

The ideal loop gives 49.6 dB without the resonator and 53.2 dB with it,
as the mean of five tone bins (tests/test_model.py holds both against the
plan's figures). A one-bit loop's figure moves by a few tenths of a dB from
one tone bin to the next; on bin 261 the ideal loop gives 49.65 and
53.35 dB. The stretch goal of 54 dB is out of reach of a one-bit loop at
OSR 25, as the plan states.

### Agreement with the transistors

The model is compared with the transistors of the density runs themselves.
After each 5 MS/s density run without mismatch, the bench's post script
(scripts/agreement.py) runs the model's DC block simulations (gains,
limits, capacitor ratios, and the offsets of the circuit without mismatch)
with the model lines and cells of that run, and then the model,
closed-loop on its own decisions, on the same DC input. The deck counts
the 256 decisions that the window's ph2 phases use, reading dout at each
fall of ph2, and prints how many decisions came between the reset's
release and the window's first; the model skips as many. The post script
takes its model lines from the run's deck, because signoff writes a header
file for a command bench only, and adds OTA1's schematic, which the
extracted first integrator holds only inside itself. It prints
model_ones and model_diff_pct, and nothing for the 2.5 MS/s runs or the
mismatch samples, which the row does not hold. The table below gives the
`.ci/run` on commit a8510e7 (5 MS/s, sequencer co-simulated as logic).

<!-- agreement begin -->
<!-- written by scripts/datasheet_tables.py from the run of .ci/run on commit a8510e7 -->

| Corner | Input (FS) | Ones, transistors | Ones, model | Difference (%FS) |
|---|---|---|---|---|
| tt | +0.5 | 191 | 192 | 0.78 |
| tt | -0.5 | 64 | 65 | 0.78 |
| ss_cold | +0.5 | 191 | 192 | 0.78 |
| ss_cold | -0.5 | 64 | 65 | 0.78 |
| ss_hot | +0.5 | 192 | 192 | 0.00 |
| ss_hot | -0.5 | 65 | 65 | 0.00 |
| ff_hot | +0.5 | 192 | 192 | 0.00 |
| ff_hot | -0.5 | 65 | 65 | 0.00 |
<!-- agreement end -->

### Sweeps

`make model-sweeps` runs the model bench at one corner (SWEEP_CORNER,
ss_hot by default, where the 5 MS/s figure was lowest before OTA2 was
rebuilt; in the `.ci/run` on commit a8510e7 tt's lies 0.02 dB below it) and then, for both modes with the offsets at their
worst signs, the SNDR against the input level, the spectra at -6 dBFS, and
the 256-cycle density over 40 window starts at +-0.5 FS for each sign
combination of the measured offsets (design review, finding 5).
Its run on 2026-12-24 (sources of commit 5288466, model fed by the
schematic blocks and the extracted first integrator at ss_hot, with the
offsets from the devices' sensitivities) gave the results
below; the curve and the spectra are doc/sdm_sndr_level.png and
doc/sdm_spectrum.png. The offsets at their worst signs were int1 +6.4 mV
with the comparator at -10.5 mV in 5 MS/s mode, and -6.7 mV with
+10.5 mV in 2.5 MS/s mode.

| Figure | 5 MS/s | 2.5 MS/s |
|---|---|---|
| SNDR at -6 dBFS | 52.71 dB | 52.75 dB |
| Peak SNDR, and its input level | 53.85 dB at -4 dBFS | 54.13 dB at -3 dBFS |
| SNDR at -10 dBFS | 50.83 dB | 50.63 dB |
| 256-cycle windows over 2 %FS, of 320 | 27 | 28 |
| Worst 256-cycle density error | 2.34 %FS | 2.34 %FS |

With the population's three-sigma offsets, 27 and 28 of the 320 window
starts (8.4 and 8.8 %) miss the density limit, by up to 2.34 %FS, where
the plan expected none at 3 mV. The same sweep with one seed's twenty
draws (9.7 mV for the first integrator and 12.3 mV for the comparator,
commit 6ce502c) put 106 and 118 windows over the limit, at up to
3.13 %FS. The ideal loop with g = 0.01 and 55 dB of gain puts 9 % of the
windows past the limit at 6.2 mV of input offset (design review, finding
17), so the figure follows the first integrator's offset, which is twice
the plan's (design failures, section 7, item 5). The density_mismatch
row, on five seeded samples of the whole circuit, passes.

## 6 Sequencer bench and flow

The `seq_bench` bench (tests/seq/run.sh) runs the sequencer's RTL around
the modulator model in Icarus, with a stand-in for the clock generator that
samples on every gated clock in 5 MS/s mode and every second one in
2.5 MS/s mode. It checks the wake-up in both modes, running, sleep and a
second wake-up, a 50 ns and a 10 ns low pulse on `en`, and a mode change
while running. It fails on any unknown output once `en` has been low, on
`dvalid` high while the model's integrators are held in reset or before
the loop has taken a sample out of reset, and on a loop that does not run
while `dvalid` is high. It prints its failures and unknown outputs, both 0
in the `.ci/run` on commit e0ba6e0.

The `seq_flow` bench (flow/seq_flow.sh) takes rtl/sdm_seq.sv through the
kit's stock OpenROAD flow (sky130hd) into its run folder, with the
settings of flow/config.mk and the constraints of flow/sdm_seq.sdc: a
200 ns clock with a 5 % derate, the kit's ss_100C_1v60 view as the slow
corner and ff_n40C_1v95 as the fast one, and `en` and `mode`, which are
synchronised inside, bounded to a tenth of the period. The five buf_4
output drivers are marked untouchable before placement, and a final check
fails the run if one is replaced or left unpowered (design failures,
section 7). The flow synthesises the RTL itself (57 cells before clock,
port and hold buffers), where scripts/synth_seq.sh gives the 48-cell
netlist that the decks simulate; both come from the same RTL. The table
gives the figures of the `.ci/run` on commit e0ba6e0.

| Figure | Value |
|---|---|
| Route violations | 0 |
| Setup slack, slow corner | 19.50 ns |
| Hold slack, slow corner | 0.63 ns |
| Setup slack, fast corner | 19.86 ns |
| Hold slack, fast corner | 0.155 ns |

The setup figures are set by the 20 ns bound on `en` and `mode`; the
register-to-register paths have about 199 ns of slack and the outputs
about 96 ns.

`make flow` runs the same script into build/flow. The die is 41.3 x
41.3 um at 45 % core utilisation. The flow extracts parasitics once and
uses them at both corners.

## 7 Crossings

`make crossings` runs each block's shortest bench at the crossings of the
specification's ranges, from crossings/sdm_crossings.toml, which CI does
not run: ff and 85 C at 1.62 V with low passives (ff_hot_lowv), ss and
-40 C at 1.62 V with low passives (ss_cold_fastrc), ff and 85 C at 1.98 V
with high passives (ff_hot_slowrc), sf and fs at 1.62 V and -40 C
(sf_cold, fs_cold), and sf and fs at 1.98 V and 85 C (sf_hot, fs_hot).
The table gives its run on 2026-12-24 on the sources of commit 5288466, with the blocks
from their schematics and the first integrator extracted in the settling
and wakeup decks. Where no crossing is named, the figure is the worst over all seven.
A row that the sign-off holds at one corner only is printed but not
judged there.

| Bench | Figure | Limit | Worst over the crossings | Crossing | Verdict |
|---|---|---|---|---|---|
| ota1 | first-OTA DC gain | at least 45 dB | 49.3 dB | ff_hot_lowv | met |
| ota1 | first-OTA phase margin | at least 60 deg | 60.6 deg | ss_cold_fastrc | met |
| ota2 | second-OTA DC gain | at least 40 dB | 53.4 dB | ff_hot_lowv | met |
| ota2 | second-OTA phase margin | at least 60 deg | 64.9 deg | ss_cold_fastrc | met |
| cmfb | common-mode settling from the preset | at most 2 us | 1.195 us | sf_cold | met |
| comp | decision time, 1 mV | at most 20 ns | 1.23 ns | ss_cold_fastrc | met |
| comp | wrong or lost decisions | 0 | 0 | | met |
| comp_offset | offset, three sigma of 20 samples | within +-15 mV | -11.3 to 8.9 mV | ff_hot_lowv | met |
| clkgen | non-overlaps and gaps | at least 1 ns | 1.29 ns | ff_hot_slowrc | met |
| clkgen | integration window, 5 MS/s | at least 85 ns | 94.1 ns | ss_cold_fastrc | met |
| clkgen | strobe after ph1 | 0 to 2 ns | 0.21 to 0.52 ns | | met |
| clkgen | DAC lines wrong | 0 | 0 | | met |
| clkgen | sample period less 200 or 400 ns, shortest and longest of four | within +-0.1 ns | -0.01 ns | ff_hot_lowv, 5 MS/s | met |
| clkgen | lags ph1 to ph1d, ph2 to ph2d | 2 to 4 ns, at ff_hot only | 2.58 to 3.75 ns at the ff crossings, up to 5.31 ns at ss_cold_fastrc | | not judged off ff_hot |
| clkgen | supply current | 25 uA at tt only | 14.2 uA | ff_hot_slowrc | not judged off tt |
| bias | OTA bias currents, 5 MS/s | 4.75 to 5.25 uA | 4.90 to 5.11 uA | | met |
| bias | OTA bias currents, 2.5 MS/s | 2.375 to 2.625 uA | 2.45 to 2.58 uA | | met |
| bias | start-up to 1 % | at most 1 us | 0.217 us | fs_hot | met |
| sequencer | enable to data-valid | 3.2 to 3.45 us | 3.301 to 3.302 us | | met |
| sequencer | current with enable low | at most 0.3 uA | 0.0067 uA | ff_hot_slowrc | met |
| settling | first-integrator settling error | at most 0.1 % | 0.0032 % | sf_hot | met |
| wakeup | enable to data-valid | at most 4 us | 3.252 us | ss_cold_fastrc | met |
| wakeup | first-OTA common mode at data-valid | at most 10 mV | 17.5 mV | fs_cold, 2.5 MS/s | missed (signoff/pending) |
| wakeup | second-OTA common mode at data-valid | at most 10 mV | 15.0 mV | fs_hot, 2.5 MS/s | missed (signoff/pending) |
| wakeup | vcm at the end of the reset | at most 30 mV | 61.9 mV | fs_hot, 5 MS/s | missed (signoff/pending) |
| wakeup | supply current | 300 uA at tt only | 209 uA | fs_hot | not judged off tt |
| wakeup | sample rate | at most 1 % | 0.00067 % | ss_cold_fastrc | met |
| wakeup | loop's mean output against +0.5 FS | at most 20 %FS | 3.33 %FS | | met |

The clock bench places 20 ps steps from 0.5 ns before each clk rise to
10 ns after it and reads four periods, so the step no longer sets the
period, and every period lies within 0.01 ns of nominal.

Against the run on the sources of commit 3485663, the OTA2 with every
branch scaled by 1.5 lowers the second OTA's worst phase margin from 71.7
to 64.9 deg and raises the whole modulator's current at fs_hot from 187 to
209 uA; the wakeup deck's common-mode figures move by less than 1 mV, and
every other figure is the same to the table's last digit.

The wakeup deck misses its common-mode rows at the skewed crossings only
(sf and fs). vcm at the end of the reset moves low at fs and high at sf,
by 46 to 62 mV at 5 MS/s, and the OTAs' output common modes follow it.
The same deck with the previous clock generator (commit cabd490, run at
fs_hot in 5 MS/s mode and at fs_cold and sf_cold in 2.5 MS/s mode) gave
53.0 mV for vcm and up to 15.7 mV for the common modes, so the miss is
older than the new generator, which moves these figures by -5 to +13 mV.
The bias bench's vcm, with no switches on it, stays within 1.8 mV of
0.9 V at every crossing, so the shift comes from the charge that the
switches move through vcm. The miss stands in signoff/pending as
crossing_wakeup_cm.

## 8 Use

The project needs the sign-off command `signoff`, which is installed on the
development and CI machines, together with ngspice with its d_cosim code
model and Icarus shim (ivlng), xschem, Yosys, Icarus Verilog with its
libvvp library, Magic, KLayout with its Python module, OpenROAD with the
stock OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), the
sky130A kit under `PDK_ROOT`, and the Python packages of requirements.txt
(pytest, NumPy and matplotlib). `signoff run` ends
with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every item that failed stands in signoff/pending.

Two commands set up a fresh machine and run the work. The first runs the
main job, the whole modulator at tt on a +0.5 FS DC input at 5 MS/s, and
prints its density, its density error and the data-valid time; the
second runs the tests, that is the project's own tests and then the whole
sign-off of every configuration in signoff/.

```
python3 -m pip install -r requirements.txt && make run
make test
```

`.ci/run` installs what the project uses, calls `make test` and prints
each bench's core-minutes. `make layout` draws the cells into
build/layout/ (sdm_int1.gds among them), `make extract` extracts sdm_int1
and joins its fingers into build/extracted/, and `make plots` redraws
the datasheet's plots in doc/ (the layout, the wake-up from the wakeup deck
at tt, and the model's spectra and SNDR curve). `make model-sweeps` runs
the model's sweeps of section 5, `make model-ideal` the ideal loop on five
tone bins, and `make flow` the sequencer's OpenROAD flow into build/flow. `make density-kit` runs the 256-cycle decks with
every cell on transistors, and `make density-compare` runs them as the
sign-off does and compares the two (section 3). `make density-settings`
runs them as the sign-off does against the same runs from the sources of
a commit (`REF=`, default HEAD), to judge a change of the deck's settings
(section 3). `make crossings` runs the crossings of section 7, `make
phase-loads` measures the loads of the clock lines (section 1), `make
offset-population` draws 200 seeded samples of OTA1 and the comparator
against the model bench's offsets, and `make int2-pole` measures the
second integrator's pole against the model's leak (both section 5). `make mode-change`
toggles the mode pin of the running modulator and prints the shortest
phases and the time until dvalid returns. Its run at tt on 2026-12-23
(schematic, commit ceebd19) gave no ph1 or ph2 pulse shorter than
94.3 ns, and dvalid fell 301 ns after each mode edge and returned 3.50 us
after it, from either mode. Its deck has since been changed to raise `en`
50 ns before a clock edge and has not been run again.

## 9 CI time

The table below gives each bench's core-minutes, from
`scripts/bench_minutes.py`, in the runs of `.ci/run` on 8 cores on commit
e0ba6e0, with the model's agreement as its own bench, on commit dbc4c37,
where the agreement comes from the density runs and the agreement bench
with its 8 runs of 256 cycles is gone, on commit 585c61b, with the
clock generator rebuilt from gate cells (section 1), and on commit
a8510e7, with OTA2's branches scaled by 1.5 and the offsets taken from
the devices' sensitivities (section 5). A command bench is
timed from its command line to its log, on one thread, and a deck from
its deck to its log, without its post script.

| Bench | Runs | e0ba6e0 | dbc4c37 | 585c61b | a8510e7 | Longest run, a8510e7 (min) |
|---|---|---|---|---|---|---|
| density | 20 | 102.5 | 130.0 | 86.7 | 50.3 | 3.2 |
| agreement | 8 | 44.0 | | | | |
| wakeup | 8 | 27.1 | 34.1 | 38.5 | 18.1 | 2.5 |
| sequencer | 8 | 8.8 | 13.2 | 19.1 | 6.8 | 0.9 |
| rewake | 2 | 9.9 | 13.7 | 15.4 | 5.7 | 2.9 |
| settling | 4 | 10.7 | 15.6 | 8.0 | 4.0 | 1.1 |
| comp_offset | 20 | 7.0 | 7.4 | 7.7 | 4.1 | 0.2 |
| clkgen | 8 | 4.6 | 4.4 | 6.5 | 3.5 | 0.5 |
| model | 4 | 5.5 | 7.0 | 5.2 | 4.3 | 1.1 |
| clkgen_mode | 4 | 2.9 | 3.3 | 2.1 | 1.1 | 0.3 |
| seq_flow | 1 | 1.4 | 1.6 | 1.8 | 1.0 | 1.0 |
| cmfb | 8 | 1.3 | 1.4 | 1.6 | 0.8 | 0.1 |
| clkgen_off | 8 | 1.5 | 1.6 | 1.2 | 0.6 | 0.1 |
| comp | 4 | 0.9 | 0.9 | 1.0 | 0.6 | 0.2 |
| powerdown | 2 | 0.2 | 0.3 | 0.6 | 0.2 | 0.1 |
| ota1, ota2, bias, bias_off | 32 | 0.6 | 0.7 | 0.6 | 0.3 | 0.0 |
| seq_bench | 1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| int1_gain (signoff/int1.toml) | 3 | 0.3 | 0.3 | 0.3 | 0.2 | 0.1 |
| all | 145, 137, 137, 137 | 229.1 | 235.4 | 196.4 | 101.6 | |

The whole of `.ci/run` on commit 585c61b, in a clean clone with an empty
HOME, took 1816 s on 8 cores and ended SIGNOFF PASS for both
configurations; the shell's `time` gave 203.4 minutes of user and 1.7 of
system time, 205.1 core-minutes, the sign-off's DRC, LVS, extraction,
planted faults and the project's tests included (on dbc4c37, 2242 s and
250.4; on e0ba6e0, 2046 s and 244). The `.ci/run` on commit fa5d23b, whose
decks differ from those of 585c61b only in the clock bench's check of the
DAC lines, also ended SIGNOFF PASS, in 1926 s and 222.4 core-minutes
(220.6 user, 1.8 system), with the 256-cycle runs at 106.5 (up to 6.6
each), wakeup 33.3, sequencer 17.0, rewake 13.2 and settling 10.4.
ngspice's counts at tt were exactly those of the table below, so the
same runs varied by a fifth in CPU time between the two. The `.ci/run`
on commit a8510e7, in a clean clone with an empty HOME, took 936 s on 8
cores and ended SIGNOFF PASS for both configurations, with 108.5 minutes
of user and 1.8 of system time, 110.3 core-minutes. The long decks print
ngspice's counts; the table below gives the counts at tt of the runs on
585c61b and a8510e7, with those of the same density run on commit
cabd490, with the previous clock generator, run by the same `signoff sim`
command with the counts added to its deck.

| Bench | Run at tt | Points | Iterations | Equations | Analysis time (s) |
|---|---|---|---|---|---|
| density, commit cabd490 | 5 MS/s, -0.5 FS | 68,252 | 321,538 | 2,506 | 387 |
| density, commit 585c61b | 5 MS/s, -0.5 FS | 57,255 | 273,668 | 2,221 | 243 |
| wakeup, commit 585c61b | 5 MS/s | 15,275 | 64,829 | 5,094 | |
| rewake, commit 585c61b | 5 MS/s | 21,334 | 90,298 | 5,094 | |
| settling, commit 585c61b | | 15,210 | 50,017 | 3,091 | |
| density, commit a8510e7 | 5 MS/s, -0.5 FS | 57,348 | 273,126 | 2,221 | |
| wakeup, commit a8510e7 | 5 MS/s | 15,226 | 64,525 | 5,094 | |
| rewake, commit a8510e7 | 5 MS/s | 21,251 | 89,746 | 5,094 | |
| settling, commit a8510e7 | | 15,210 | 50,017 | 3,091 | |

The new clock generator has 126 transistors against 178, and it took
16 % of the points, 15 % of the iterations, 11 % of the equations and
37 % of the analysis time out of that density run. The 20 runs of 256
cycles took 86.7 core-minutes on 585c61b and 106.5 on fa5d23b, against
130.0 on dbc4c37, with the longest at 5.5 and 6.6 against the plan's 4.
The decks that did not change ran slower again on 585c61b: the sequencer
bench, whose deck and circuit are the same as on dbc4c37, took 45 %
longer, and the wakeup and rewake decks, whose clock generator is now the
smaller one, 13 and 12 % longer. On a8510e7, with the rebuilt OTA2,
every count lies within 0.6 % of 585c61b's, and yet every bench took
about half of the CPU time: the 20 runs of 256 cycles 50.3 core-minutes,
none over 3.2, and the sequencer bench, still unchanged since dbc4c37,
6.8 against 19.1. The same counts have thus cost from 110 to 222
core-minutes on this kind of machine, and the per-thread speed of the
machine, not the decks, sets where a run lands between them. The `.ci/run`
on commit 54e5e8c, whose decks are those of a8510e7, ended SIGNOFF PASS
with every figure the same as on a8510e7, in 957 s and 112.9
core-minutes (111.2 user, 1.7 system), the 256-cycle runs at 51.5 and
none over 3.4. Those two runs meet the budget of 200, the target of 180
and the plan's 4 core-minutes a 256-cycle run; the two before them, with
the same counts, did not, so ci_budget stays in signoff/pending until
the counts leave room for the slowest machine seen, 222 core-minutes on
the present counts. Four
attempts to bring it down are recorded: reltol = 5e-3 and 3e-3 in the
256-cycle deck, both refused by the comparison of settings (design
failures, section 5), the model's agreement taken from the density runs
(commit dbc4c37), and this clock generator.
