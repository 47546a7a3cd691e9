# sdm: second-order one-bit delta-sigma modulator on SKY130

## 1 Description

sdm converts one baseband channel (I or Q) of a duty-cycled low-power
receiver into a one-bit stream. It is a fully differential, single-loop,
second-order switched-capacitor modulator of two Boser-Wooley integrators
and a StrongARM comparator. With `mode` low it samples at 5 MS/s over a
100 kHz band. With `mode` high an on-chip divider halves the sampling clock
and the amplifier bias, and the band is 50 kHz. Both modes run at an
oversampling ratio of 25. With `en` low every block is powered down and
nothing is clocked, and after `en` rises a wake-up sequencer raises `dvalid`
3.25 us later.

Each integrator has 1 pF sampling and 2 pF integrating cap_mim_m3_1
capacitors per side (a = 0.5), bottom-plate transmission-gate switches on
low-threshold devices, a current-mirror OTA whose mirror inputs are shunted
by current sources carrying a third of the input-branch current, and a
switched-capacitor CMFB that is preset while the integrator is in reset. A
20 fF capacitor per side samples x2 and feeds it, crossed, into the first
integrator (g = 0.01), which moves the two zeros of the noise transfer
function into the band. The first integrator is drawn in Magic. The clock
generator makes the two non-overlapping phases, their delayed copies for
bottom-plate sampling, their complements, the comparator's strobe and the
DAC lines from the gated clock, divided by two in 2.5 MS/s mode. It is
drawn from gate cells of its own, 126 transistors, and each driver is
sized for the load that its line drives. The block diagram is shown
below.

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

The loads of the clock lines are given in the table below, as the charge
that each line takes on its rising edge divided by vdd, at tt, in the two
integrators with the first one extracted and the top level's wire
estimates (`make phase-loads`, sources of commit 3485663). The
complements load more because they drive the switches' 12 um PMOS. dacn
and dacnb load as dacp and dacpb.

| Line | Load (fF) | Line | Load (fF) |
|---|---|---|---|
| ph1 | 113 | ph1b | 164 |
| ph1d | 85 | ph1db | 139 |
| ph2 | 113 | ph2b | 173 |
| ph2d | 54 | ph2db | 66 |
| dacp | 66 | dacpb | 93 |
| strobe | 5 | | |

## 2 Pins

The top cell `sdm` has the pins in the table below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | one supply for analog, clock and logic |
| vrefp, vrefn | in | references, 1.2 V and 0.6 V; full scale is +-0.6 V differential |
| ibias | in | bias current, 5 uA into the pin; the pin is opened in power-down |
| clk | in | 5 MHz clock |
| en | in | asynchronous enable; low is power-down |
| mode | in | 0 for 5 MS/s and full bias, 1 for 2.5 MS/s and half bias |
| inp, inn | in | differential input, common mode 0.9 V |
| dout | out | one-bit output, 1 when the input exceeds the fed-back level |
| dvalid | out | high once the loop runs after wake-up |

## 3 Operating conditions

Every figure in this datasheet holds over the conditions in the table below.
The corners are named as in the results of section 4.

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| References | vrefp 1.2 V, vrefn 0.6 V |
| Bias current into ibias | 5 uA |
| Clock | 5 MHz, 1 ns edges through 1 kohm |
| Input common mode | 0.9 V |
| Corners | tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C); passives high at ss and low at ff |

## 4 Results

The table below gives every row of the sign-off at each corner, as the worst
value over the modes, inputs and mismatch samples that the row names. The
source is the netlist that the row's bench simulated: the schematic of every
block, or the same with the first integrator extracted from its layout
(capacitance only), or the real-number model fed by block simulations at
the same corner. Stretch rows gate nothing. In the 256-cycle density runs,
which the model's agreement also uses, the sequencer's logic was
co-simulated in Icarus behind its kit output drivers; every other
transistor figure has every cell on transistors.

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

## 5 Current

The supply current is counted as VDD plus the current into ibias. The table
below gives each block's own current from its block bench in 5 MS/s mode,
at tt in operation and at ff_hot in power-down, and that of the whole
modulator from the wakeup and powerdown decks. The references' current is
reported in both states, and the power-down row excludes it. The
switched-capacitor CMFBs draw no static current.

<!-- currents begin -->
<!-- written by scripts/datasheet_tables.py from the run of .ci/run on commit a8510e7 -->

| Block | State | Corner | Current, mode 0 (uA) |
|---|---|---|---|
| OTA1 with its shunts | operation | tt | 80 |
| OTA2 | operation | tt | 53.8 |
| comparator and SR latch | operation | tt | 0.44 |
| clock generator with its counted loads | operation | tt | 12.6 |
| bias, without the 5 uA into ibias | operation | tt | 10 |
| sequencer, kit cells | operation | tt | 0.255 |
| whole modulator, VDD and ibias | operation | tt | 168 |
| references, larger of the two | operation | tt | 18.3 |
| bias | power-down | ff_hot | 0.00278 |
| clock generator, clock running | power-down | ff_hot | 0.00403 |
| sequencer, kit cells | power-down | ff_hot | 0.00661 |
| whole modulator, VDD and ibias | power-down | ff_hot | 0.0148 |
| references, larger of the two | power-down | ff_hot | 0.000445 |
<!-- currents end -->

## 6 Wake-up

The sequencer counts clocks of 5 MHz from the gated input, so its times are
the same in both modes. The table below gives the sequence after `en`
rises 50 ns before a clock edge, as the whole-modulator decks apply it.

| Event after en rises | Time |
|---|---|
| en synchronised, clocks enabled, integrators held in reset, CMFB preset | 0.35 us |
| reset released, 12 clocks after the synchroniser | 2.55 us |
| dvalid rises, 3 clocks after the reset's release | 3.25 us |

A low pulse on `en` drops `dvalid` at once and reruns the whole sequence,
and a change of `mode` while running drops `dvalid` and reruns it in the
new mode. The plot below shows the whole modulator waking at tt in 5 MS/s
mode with a +0.5 FS input (wakeup deck in the `.ci/run` on commit a8510e7).

![wake-up](sdm_wakeup.png)

## 7 Signal-to-noise-and-distortion

The SNDR comes from a real-number model of the loop whose parameters are
simulated at each corner: each OTA's gain across its swing and its output
limit, each integrator's settling on its largest step and on half of it
(applied to each step as a slew limit and a linear error), the noise
estimates of section 8, the capacitor ratios of the simulated netlists,
and the offsets of the first integrator and the comparator at three sigma
of the kit's mismatch, from each device's sensitivity (within 2.7 % of
200 seeded draws at each corner), applied at their worse signs. The tone is
-6 dBFS at 19.9 kHz in 5 MS/s mode and 9.96 kHz in 2.5 MS/s mode, and the
SNDR is taken over 65,536 samples with a Hann window. The table below gives
the figure at each corner with the ideal loop on the same tone, from the
`.ci/run` on commit a8510e7.

<!-- model begin -->
<!-- written by scripts/datasheet_tables.py from the run of .ci/run on commit a8510e7 -->

| Corner | OTA1 gain (dB) | x1 limit (V) | int2 settling (%) | OTA1 noise estimate (uV) | kT/C estimate (uV) | int1 offset (mV) | comparator offset (mV) | SNDR 5 MS/s (dB) | SNDR 2.5 MS/s (dB) | ideal loop (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 55.0 | 1.52 | 0.00 | 89 | 26 | 6.1 | 10.2 | 52.69 | 52.66 | 53.35 |
| ss_cold | 55.0 | 1.29 | 0.01 | 83 | 21 | 6.0 | 9.9 | 52.73 | 52.91 | 53.35 |
| ss_hot | 52.0 | 1.22 | 0.00 | 95 | 27 | 6.4 | 10.5 | 52.71 | 52.75 | 53.35 |
| ff_hot | 51.8 | 1.51 | 0.00 | 111 | 30 | 8.7 | 10.3 | 52.85 | 52.39 | 53.35 |
<!-- model end -->

The loop alone gives 53.35 dB on this tone, so the circuit costs 0.4 to
1.0 dB. The 54 dB stretch goal is out of reach of a one-bit second-order loop at an
oversampling ratio of 25 at -6 dBFS. The curve of SNDR against input level
and the output spectra below come from the model with the block figures of
ss_hot (make model-sweeps), the corner with the lowest SNDR in 5 MS/s mode
before OTA2 was rebuilt; in the `.ci/run` on commit a8510e7 the lowest
figures are 52.69 dB at tt in 5 MS/s mode and 52.39 dB at ff_hot in
2.5 MS/s mode, 0.02 and 0.36 dB below ss_hot's. The peak SNDR is 53.9 dB in 5 MS/s mode at -4 dBFS and 54.1 dB in
2.5 MS/s mode at -3 dBFS, with the offsets at their worst signs (make
model-sweeps on 2026-12-24, sources of commit 5288466).

![SNDR against input level](sdm_sndr_level.png)

![output spectrum](sdm_spectrum.png)

The model agrees with the transistors on the mean output density over the
same 256 decisions after data-valid, for DC inputs of +-0.5 FS in 5 MS/s
mode, as the table below shows. After each 5 MS/s density run without
mismatch, the model runs closed-loop on its own decisions with block
figures simulated in that run's corner. The transistor runs simulate the
whole modulator with the first integrator extracted and the sequencer's
logic co-simulated, and count the decision that each ph2 phase of the
window uses.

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

## 8 Noise

The noise figures are estimates. ngspice has no periodic noise analysis
and its devices are silent in a transient run, so the amplifiers' noise is
taken from .noise of each OTA in its integration network, integrated from
fs/65536 to the band edge and referred to the integrator's input, and the
sampled noise is taken as 4kT/Cs per sample, of which 1/25 falls in the
band. Folding of the amplifiers' wideband noise by the sampling is not
included. In 5 MS/s mode at tt the first amplifier gives 89 uV in band,
mostly flicker noise of its sinks and input pair, and the sampled noise
26 uV, against 212 mV rms for a -6 dBFS tone. The model adds both as
Gaussian noise from a seeded generator.

## 9 Layout

The first integrator is drawn in Magic: OTA1 with a common-centroid input
pair and interdigitated mirrors with dummies, its CMFB, the 20 switches of
the sampler, DAC, resonator and reset, and a common-centroid array of six
1 pF cap_mim_m3_1 units ringed by 14 dummies. It measures 218.65 x
161.82 um (35382 um2), has no DRC error in the kit's KLayout deck or in
Magic's full rules, and matches its schematic in LVS. Every figure marked
extracted simulates its capacitance-only extraction. The other blocks are
simulated from their schematics with estimated wire loads, and the
sequencer is placed and routed by the kit's OpenROAD flow (41.3 x 41.3 um,
no route violation, setup and hold slack of 19.50 and 0.63 ns at the slow corner and
19.86 and 0.155 ns at the fast corner, with a 5 % derate).

![layout of the first integrator](sdm_int1_layout.png)

## 10 Not covered

The items below are not covered, or are met with less margin than the
plan expected. Each open item of the sign-off stands in signoff/pending.

| Item | State |
|---|---|
| Layout | only the first integrator is drawn; the other blocks are simulated from their schematics with estimated wire loads, and there is no layout of the whole modulator |
| Noise | estimates from .noise and kT/C, without the folding of wideband noise by the sampling |
| First-integrator offset | 2.0 to 3.3 mV one sigma (200 seeded draws at each corner) against a 1 mV target; at three sigma about 9 % of 256-cycle windows after a reset miss 2 %FS in the model at ss_hot, while the density rows with mismatch pass |
| First-amplifier noise | 83 to 111 uV in band, 2.5 dB over the plan's budget at tt |
| Stretch goals | 54 dB SNDR is out of reach of a one-bit loop at an oversampling ratio of 25 |
| Crossings | at the skewed crossings (sf and fs) vcm at the end of the reset lies up to 61.9 mV from the references' mid-point against 30 mV, and the OTAs' output common modes at data-valid up to 17.5 mV against 10 mV (make crossings on 2026-12-24, sources of commit 5288466, schematic blocks, first integrator extracted); the previous clock generator gave 53.0 and 15.7 mV there |
| Sequencer layout | the flow synthesises the RTL itself (57 cells before buffering), where the simulated netlist has 48; both come from the same RTL |
| CI time | `.ci/run` took 205 core-minutes on commit 585c61b and 222 on commit fa5d23b against a budget of 200, with the clock generator rebuilt, its 256-cycle runs up to 5.5 and 6.6 core-minutes each against 4; on commit a8510e7, with ngspice's counts within 0.6 % of those, it took 110, and 113 on commit 54e5e8c, with the 256-cycle runs up to 3.4, so the budget is met on two runs of four |
| Later phase | the sinc decimator and the two-bit quantizer are not part of this design |
