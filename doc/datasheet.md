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
function into the band. The first integrator is drawn in Magic. The block
diagram is shown below.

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
the same corner. Stretch rows gate nothing. In the 256-cycle density and
agreement runs the sequencer's logic was co-simulated in Icarus behind its
kit output drivers; every other transistor figure has every cell on
transistors.

<!-- results begin -->
<!-- results end -->

## 5 Current

The supply current is counted as VDD plus the current into ibias. The table
below gives each block's own current from its block bench at tt in 5 MS/s
mode, and that of the whole modulator from the wakeup and powerdown decks.
The references' current is reported in both states, and the power-down row
excludes it.

<!-- currents begin -->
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
mode with a +0.5 FS input (wakeup deck).

![wake-up](sdm_wakeup.png)

## 7 Signal-to-noise-and-distortion

<!-- sndr begin -->
<!-- sndr end -->

![SNDR against input level](sdm_sndr_level.png)

![output spectrum](sdm_spectrum.png)

## 8 Noise

<!-- noise begin -->
<!-- noise end -->

## 9 Layout

<!-- layout begin -->
<!-- layout end -->

![layout of the first integrator](sdm_int1_layout.png)

## 10 Not covered

<!-- open begin -->
<!-- open end -->
