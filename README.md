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
| layout/ | Magic Tcl scripts that draw sdm_tg, sdm_ota1, sdm_cmfb and the first integrator sdm_int1 |
| rtl/ | the wake-up sequencer sdm_seq in SystemVerilog |
| scripts/ | synthesis of the sequencer onto sky130_fd_sc_hd cells as a SPICE netlist, the comparison of density runs, the join of extracted fingers, the layout picture, the core-minutes of a sign-off run |
| benches/ | ngspice decks, one per figure group, and the co-simulated view of the sequencer |
| signoff/ | sign-off configurations (the modulator, and the drawn first integrator), the locked limits and the pending list |
| crossings/ | the configuration of the corner crossings, which CI does not run |
| tests/ | the project's own tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review, design failures and the layout picture |

## 2 Results

The table gives the worst value over the corners and modes that each row
names, from two runs of `.ci/run` (`signoff run signoff/sdm.toml`). The
schematic column is the run on commit e9fb029, with every block from its
schematic and estimated wire loads. The extracted column is the run on
commit b2a7fd1, where every whole-modulator deck simulates the first
integrator as Magic extracted it from its layout (capacitance only, with
the fingers of each device joined, section 4) and every other block from
its schematic; the `.ci/run` on commit 22e0f05, which runs the same decks,
gave the same figures. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C),
ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C). In the 256-cycle density
runs the sequencer's logic was co-simulated in Icarus (section 3), with its
output drivers on transistors; every other figure has every cell on
transistors. A block bench (the OTAs) does not include the integrator, so
it has no extracted figure.

| Figure | Limit | Schematic, worst | Where | Extracted first integrator, worst | Where |
|---|---|---|---|---|---|
| SNDR, 5 MS/s and 2.5 MS/s, -6 dBFS | at least 50 dB | not measured (model not built yet) | | not measured | |
| Model against transistors, 256-cycle density | at most 2 %FS | not measured (model not built yet) | | not measured | |
| First-OTA DC gain | at least 45 dB | 51.8 dB | ff_hot, mode 0 | block bench | |
| First-OTA phase margin in its integration network | at least 60 deg | 64.9 deg | ss_cold, mode 0 | block bench | |
| Second-OTA phase margin in its integration network | at least 60 deg | 75.3 deg | tt, mode 0 | block bench | |
| First-integrator settling error, 5 MS/s (judged on the extracted layout) | at most 0.1 % | 0.0016 % | tt | 0.0044 % | ss_cold |
| 256-cycle density error, +-0.5 FS, tt, both modes | at most 2 %FS | 0.78 %FS | tt, mode 0, +0.5 FS | 0.78 %FS | tt, +0.5 FS, both modes |
| 256-cycle density error, +-0.5 FS, 5 MS/s, every corner | at most 2 %FS | 0.78 %FS | tt, ss_hot and ff_hot | 1.56 %FS | ss_hot, +0.5 FS |
| 256-cycle density error with mismatch, 5 samples | at most 2 %FS | 1.56 %FS | tt, +0.5 FS, sample 4 | 1.56 %FS | tt, +0.5 FS, sample 2 |
| Enable to data-valid | at most 4 us | 3.25 us | ss_cold, mode 1 | 3.252 us | ss_cold, mode 0 |
| First-OTA output common mode at data-valid | at most 10 mV | 5.5 mV | tt, mode 0 | 4.9 mV | ss_cold, mode 1 |
| Second-OTA output common mode at data-valid | at most 10 mV | 5.3 mV | ss_cold, mode 1 | 5.6 mV | ss_cold, mode 1 |
| Supply current, 5 MS/s, VDD plus ibias | at most 300 uA (stretch 180 uA) | 148 uA | tt, mode 0 | 151 uA | tt, mode 0 |
| Power-down current, clock running | at most 2 uA | 0.015 uA | ff_hot, mode 0 | 0.015 uA | ff_hot, mode 1 |

The run on commit b2a7fd1 also holds the project's own rows of
signoff/sdm.toml, all met: the second OTA's gain (56.3 dB at least), the
CMFB's settling from its preset (0.395 us), vcm at the end of the reset
within 18.1 mV of the references' mid-point (ff_hot, 2.5 MS/s; the divider
is open in power-down), the references' current asleep (0.00055 uA at
most, ff_hot), the sample rate and the loop's mean output over 30 samples
after data-valid at every corner in both modes, the 256-cycle runs'
data-valid time (3.2509 to 3.2512 us) and mean period (within 0.0013 ns of
200 or 400 ns), the enable glitch, sleep and second wake-up of the whole
modulator, the bias currents and start-up, the sequencer's timing and
leakage on kit-cell transistors, the comparator's decision time (1.23 ns),
sign and offset (-10.7 mV three sigma over 20 samples), and the clock
generator's non-overlaps (1.64 ns at least), lags, window (90.8 ns at least
at ss_cold), period, strobe, DAC lines, power-down and mode changes. The
wakeup deck prints the references' current in operation: 18.3 uA at tt in
5 MS/s mode and 17.2 uA in 2.5 MS/s mode, 15.0 to 19.9 uA over the
corners. The clock generator draws 22.9 uA at tt against the plan's 15 uA,
a stretch row, because its 200 fF loads alone take 18.7 uA. Open items are
listed, with their reasons, in signoff/pending.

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
core-minutes in the `.ci/run` on commit b2a7fd1 (section 7), so two looser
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

Two planted faults guard the drawing and the circuit, each a patch in
tests/faults/ that the sign-off applies to a copy. int1_output_via leaves
out the via stack from the OTA's outp to the integrating capacitors, and
LVS caught it. ota1_tail_width writes the first OTA's tail as W = 6 um for
24 um in the schematic and the layout alike, so that LVS still matches, and
the settling row caught it with errors of 40 % to 2108 % over the four
corners (both in the `.ci/run` on commit b2a7fd1).

## 5 Crossings

`make crossings` runs each block's shortest bench at the crossings of the
specification's ranges, from crossings/sdm_crossings.toml, which CI does
not run: ff and 85 C at 1.62 V with low passives (ff_hot_lowv), ss and
-40 C at 1.62 V with low passives (ss_cold_fastrc), ff and 85 C at 1.98 V
with high passives (ff_hot_slowrc), sf and fs at 1.62 V and -40 C
(sf_cold, fs_cold), and sf and fs at 1.98 V and 85 C (sf_hot, fs_hot).
The table gives its run on the sources of commit b2a7fd1 before they were
committed, with the blocks from their schematics, and the settling and
wakeup decks with the first integrator as Magic extracted it before the
fingers were joined. Where no crossing is named, the figure is the worst
over all seven, and its crossing was not recorded. A row that the
sign-off holds at one corner only is printed but not judged there.

| Bench | Figure | Limit | Worst over the crossings | Crossing | Verdict |
|---|---|---|---|---|---|
| ota1 | first-OTA DC gain | at least 45 dB | 49.3 dB | ff_hot_lowv | met |
| ota1 | first-OTA phase margin | at least 60 deg | 60.6 deg | ss_cold_fastrc | met |
| ota2 | second-OTA DC gain | at least 40 dB | 53.4 dB | | met |
| ota2 | second-OTA phase margin | at least 60 deg | 71.7 deg | | met |
| cmfb | common-mode settling from the preset | at most 2 us | 1.195 us | sf_cold | met |
| comp | decision time, 1 mV | at most 20 ns | 1.23 ns | | met |
| comp | wrong or lost decisions | 0 | 0 | | met |
| comp_offset | offset, three sigma of 20 samples | within +-15 mV | -11.3 to 8.9 mV | | met |
| clkgen | non-overlaps | at least 1 ns | 1.79 ns | | met |
| clkgen | integration window, 5 MS/s | at least 85 ns | 90.9 ns | | met |
| clkgen | strobe after ph1 | 0 to 2 ns | 0.09 to 0.43 ns | | met |
| clkgen | DAC lines wrong | 0 | 0 | | met |
| clkgen | sample period less 200 or 400 ns | within +-0.1 ns | 0.155 ns | ss_cold_fastrc, 5 MS/s | missed (signoff/pending) |
| clkgen | lags ph1 to ph1d, ph2 to ph2d | 2 to 4 ns, at ff_hot only | 3.0 to 4.21 ns | | not judged off ff_hot |
| clkgen | supply current | 25 uA at tt only | 28.6 uA | ff_hot_slowrc | not judged off tt |
| bias | OTA bias currents, 5 MS/s | 4.75 to 5.25 uA | 4.90 to 5.11 uA | | met |
| bias | OTA bias currents, 2.5 MS/s | 2.375 to 2.625 uA | 2.45 to 2.58 uA | | met |
| bias | start-up to 1 % | at most 1 us | 0.217 us | | met |
| sequencer | enable to data-valid | 3.2 to 3.45 us | 3.301 to 3.302 us | | met |
| sequencer | current with enable low | at most 0.3 uA | 0.0067 uA | | met |
| settling | first-integrator settling error | at most 0.1 % | 0.0050 % | ff_hot_slowrc | met |
| wakeup | enable to data-valid | at most 4 us | 3.252 us | | met |
| wakeup | first-OTA common mode at data-valid | at most 10 mV | 8.94 mV | | met |
| wakeup | second-OTA common mode at data-valid | at most 10 mV | 9.51 mV | fs_cold, 2.5 MS/s | met |
| wakeup | vcm at the end of the reset | at most 30 mV | 21.6 mV | | met |
| wakeup | supply current | 300 uA at tt only | 188 uA | fs_hot | not judged off tt |
| wakeup | sample rate | at most 1 % | 0.0012 % | | met |
| wakeup | loop's mean output against +0.5 FS | at most 20 %FS | 3.33 %FS | | met |

The one miss is a single ph1 period 0.155 ns long of 200 ns at
ss_cold_fastrc. Its cause is the bench's 0.2 ns step, not the circuit:
the same deck with 11 successive periods measured read them alternately
long and short by up to 0.17 ns, and with a 0.02 ns step by 0.01 ns
(a run by hand on the deck that signoff sim wrote, after the table's run).
The finer step costs eight times the run, so the bench is not changed yet,
and the miss stands in signoff/pending as crossing_clk_period. vcm at the end of the reset was
read there as its distance from 0.9 V; the row in signoff/sdm.toml now
takes it from the references' mid-point.

## 6 Use

The project needs the sign-off command `signoff`, which is installed on the
development and CI machines, together with ngspice with its d_cosim code
model and Icarus shim (ivlng), xschem, Yosys, Icarus Verilog with its
libvvp library, Magic, KLayout with its Python module, and the sky130A kit
under `PDK_ROOT`. `signoff run` ends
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
doc/sdm_int1_layout.png. `make density-kit` runs the 256-cycle decks with
every cell on transistors, and `make density-compare` runs them as the
sign-off does and compares the two (section 3). `make density-settings`
runs them as the sign-off does against the same runs from the sources of
a commit (`REF=`, default HEAD), to judge a change of the deck's settings
(section 3). `make crossings` runs the crossings of section 5. `make mode-change`
toggles the mode pin of the running modulator and prints the shortest
phases and the time until dvalid returns. Its run at tt on 2026-12-23
(schematic, commit ceebd19) gave no ph1 or ph2 pulse shorter than
94.3 ns, and dvalid fell 301 ns after each mode edge and returned 3.50 us
after it, from either mode. Its deck has since been changed to raise `en`
50 ns before a clock edge and has not been run again.

## 7 CI time

The table below gives each bench's core-minutes, from
`scripts/bench_minutes.py`, in three runs of `.ci/run` on 8 cores: on
commit e9fb029 (schematic first integrator), and on commits b2a7fd1 and
22e0f05 (extracted first integrator, the same decks in both). The last
column gives the longest single run of the last.

| Bench | Runs | e9fb029 | b2a7fd1 | 22e0f05 | Longest run, 22e0f05 (min) |
|---|---|---|---|---|---|
| density | 20 | 65.3 | 89.9 | 105.5 | 6.5 |
| wakeup | 8 | 16.4 | 25.6 | 29.2 | 4.1 |
| settling | 4 | 5.6 | 8.1 | 11.9 | 3.5 |
| rewake | 2 | 5.7 | 10.0 | 9.1 | 4.6 |
| sequencer | 8 | 6.3 | 8.5 | 8.7 | 1.2 |
| comp_offset | 20 | 5.4 | 6.6 | 7.4 | 0.5 |
| clkgen | 8 | 3.3 | 3.8 | 4.2 | 0.6 |
| clkgen_mode | 4 | 2.4 | 2.5 | 2.9 | 0.8 |
| clkgen_off | 8 | 1.2 | 1.3 | 1.4 | 0.3 |
| cmfb | 8 | 1.0 | 1.1 | 1.2 | 0.2 |
| comp | 4 | 0.7 | 0.9 | 0.9 | 0.3 |
| powerdown | 2 | 0.2 | 0.2 | 0.3 | 0.1 |
| ota1, ota2, bias, bias_off | 32 | 0.3 | 0.5 | 0.6 | 0.0 |
| int1_gain (signoff/int1.toml) | 3 | | 0.3 | 0.3 | 0.1 |
| all | 128, then 131 | 113.8 | 159.3 | 183.6 | |

The whole of `.ci/run` on commit 22e0f05 took 1580 s on 8 cores, and the
shell's `time` gave 191 minutes of user and 1.4 of system time, the
sign-off's DRC, LVS, extraction, planted faults and the project's tests
included. That is over the budget of 4 core-minutes for each 256-cycle run
and 140 for `.ci/run` at this stage, and it stands in signoff/pending as
ci_budget. The benches that neither changed between e9fb029 and b2a7fd1
nor include the integrator took 4 % to 35 % longer on b2a7fd1 (the
sequencer's 35 %), and
the same decks took 15 % longer on 22e0f05 than on b2a7fd1, so much of the
rise comes from the machine; the extracted integrator itself, with its
fingers joined, ran as fast as the schematic in one pair of runs at tt.
Three ways to cut it were tried: the join of the extracted fingers (kept),
and reltol = 5e-3 and 3e-3 in the co-simulated deck (dropped, section 3).
The model's 8 agreement runs of 256 cycles, the model's block simulations,
the sequencer's flow and the last planted faults are still to come.
