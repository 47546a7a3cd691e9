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
| cells/ | leaf cells in xschem: sdm_ota1, sdm_ota2, sdm_cmfb, sdm_comp, sdm_clkgen, sdm_bias, sdm_tg |
| spice/ | upper levels in SPICE: sdm_sampler, sdm_int1, sdm_int2 and the top cell sdm |
| rtl/ | the wake-up sequencer sdm_seq in SystemVerilog |
| scripts/ | synthesis of the sequencer onto sky130_fd_sc_hd cells as a SPICE netlist, the comparison of the two sequencer views, the core-minutes of a sign-off run |
| benches/ | ngspice decks, one per figure group, and the co-simulated view of the sequencer |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests |
| doc/ | design review and design failures |

## 2 Results

Every figure below comes from the schematic, simulated with junction areas
and estimated wire loads (no layout is drawn yet), in the run of `.ci/run` on
commit e9fb029 of 2026-12-23 (`signoff run signoff/sdm.toml`). The table
gives the worst value over the corners and modes that each row names. The
corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C)
and ff_hot (1.98 V, 85 C). In the 256-cycle density runs the sequencer's
logic was co-simulated in Icarus (section 3), and every other block, with
the sequencer's output drivers, was on transistors. Every other figure has
every cell on transistors.

| Figure | Limit | Worst value | Where | Source |
|---|---|---|---|---|
| SNDR, 5 MS/s and 2.5 MS/s, -6 dBFS | at least 50 dB | not measured | | model, not built yet |
| Model against transistors, 256-cycle density | at most 2 %FS | not measured | | model, not built yet |
| First-OTA DC gain | at least 45 dB | 51.8 dB | ff_hot, mode 0 | schematic |
| First-OTA phase margin in its integration network | at least 60 deg | 64.9 deg | ss_cold, mode 0 | schematic |
| Second-OTA phase margin in its integration network | at least 60 deg | 75.3 deg | tt, mode 0 | schematic |
| First-integrator settling error, 5 MS/s | at most 0.1 % | 0.0016 % | tt | schematic (the row asks for the extracted layout) |
| 256-cycle density error, +-0.5 FS, tt, both modes | at most 2 %FS | 0.78 %FS | tt, mode 0, +0.5 FS | schematic, sequencer co-simulated |
| 256-cycle density error, +-0.5 FS, 5 MS/s, every corner | at most 2 %FS | 0.78 %FS | tt, ss_hot and ff_hot | schematic, sequencer co-simulated |
| 256-cycle density error with mismatch, 5 samples | at most 2 %FS | 1.56 %FS | tt, +0.5 FS, sample 4 | schematic, sequencer co-simulated |
| Enable to data-valid | at most 4 us | 3.25 us | ss_cold, mode 1 | schematic |
| First-OTA output common mode at data-valid | at most 10 mV | 5.5 mV | tt, mode 0 | schematic |
| Second-OTA output common mode at data-valid | at most 10 mV | 5.3 mV | ss_cold, mode 1 | schematic |
| Supply current, 5 MS/s, VDD plus ibias | at most 300 uA (stretch 180 uA) | 148 uA | tt, mode 0 | schematic |
| Power-down current, clock running | at most 2 uA | 0.015 uA | ff_hot, mode 0 | schematic |

The same run holds the project's own rows of signoff/sdm.toml, all met:
the second OTA's gain (56.4 dB at least), the CMFB's settling from its
preset, the sample rate and the loop's mean output over 30 samples after
data-valid at every corner in both modes, the 256-cycle runs' data-valid
time (3.251 to 3.252 us) and mean period (within 0.0015 ns of 200 or
400 ns), the enable glitch, sleep and second wake-up of the whole
modulator, the bias currents and start-up, the sequencer's timing and
leakage on kit-cell transistors, the comparator's decision time, sign and
offset (-10.7 mV three sigma over 20 samples), and the clock generator's
non-overlaps (1.64 ns at least), lags, window (90.8 ns at least at
ss_cold), period, strobe, DAC lines, power-down and mode changes. The
clock generator draws 22.9 uA at tt against the plan's 15 uA, a stretch
row, because its 200 fF loads alone take 18.7 uA. Open items are listed,
with their reasons, in signoff/pending.

## 3 Sequencer views

The sequencer has two views in the whole-modulator decks. In the wakeup,
rewake and powerdown decks its 48 kit cells are transistors. In the
256-cycle density deck the synthesised sdm_seq_logic runs in Icarus on the
kit's Verilog cell models through ngspice's d_cosim, and the five buf_4
output drivers stay transistors behind bridges that switch at half the
corner's vdd. That view runs at trtol = 2, against trtol = 1 with
transistors, and takes a 256-cycle run from 10.5 to 14 core-minutes down
to 2.9 to 4.0. Its Icarus bench in the project's tests starts with `en` low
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

## 4 Use

The project needs the sign-off command `signoff`, which is installed on the
development and CI machines, together with ngspice with its d_cosim code
model and Icarus shim (ivlng), xschem, Yosys, Icarus Verilog with its
libvvp library, and the sky130A kit under `PDK_ROOT`. `signoff run` ends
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
each bench's core-minutes. `make density-kit` runs the 256-cycle decks
with every cell on transistors, and `make density-compare` runs them as
the sign-off does and compares the two (section 3). `make mode-change`
toggles the mode pin of the running modulator and prints the shortest
phases and the time until dvalid returns. Its run at tt on 2026-12-23
(schematic, commit ceebd19) gave no ph1 or ph2 pulse shorter than
94.3 ns, and dvalid fell 301 ns after each mode edge and returned 3.50 us
after it, from either mode. Its deck has since been changed to raise `en`
50 ns before a clock edge and has not been run again.

## 5 CI time

The whole of `.ci/run` took 877 s (15 minutes) on 8 cores for commit
e9fb029, and its simulations 113.8 core-minutes, which is about an hour on
a 2-core machine. The table below gives each bench's share in that run,
from `scripts/bench_minutes.py`.

| Bench | Runs | Core-minutes | Longest run (min) |
|---|---|---|---|
| density | 20 | 65.3 | 4.0 |
| wakeup | 8 | 16.4 | 2.3 |
| sequencer | 8 | 6.3 | 0.8 |
| rewake | 2 | 5.7 | 2.9 |
| settling | 4 | 5.6 | 1.5 |
| comp_offset | 20 | 5.4 | 0.3 |
| clkgen | 8 | 3.3 | 0.4 |
| clkgen_mode | 4 | 2.4 | 0.6 |
| clkgen_off | 8 | 1.2 | 0.2 |
| cmfb | 8 | 1.0 | 0.1 |
| comp | 4 | 0.7 | 0.2 |
| powerdown | 2 | 0.2 | 0.1 |
| ota1, ota2, bias, bias_off | 32 | 0.3 | 0.0 |
| all | 128 | 113.8 | |

The budget is 4 core-minutes for each 256-cycle run and 200 core-minutes
for `.ci/run` once the specification is complete. The model's 8
agreement runs of 256 cycles, the model's block simulations, the
sequencer's flow and the planted faults are still to come.
