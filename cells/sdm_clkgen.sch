v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
sdm_clkgen.sch          gated clock, divider and non-overlapping phases
=============================================================================} -240 -1700 0 0 0.4 0.4 {}
T {Sizes are PMOS/NMOS widths in um. Static gates have 0.2 um PMOS because at 0.15 um
a pfet_01v8 leaks about 50 nA/um in power-down.} -240 -1570 0 0 0.25 0.25 {}
C {ipin.sym} -240 -1260 0 0 {name=p1 lab=clk}
C {ipin.sym} -240 -1140 0 0 {name=p2 lab=en}
C {ipin.sym} 2300 -1080 0 0 {name=p3 lab=mode_q}
C {ipin.sym} -240 -880 0 0 {name=p4 lab=clk_en}
C {ipin.sym} 1480 590 0 0 {name=p5 lab=dout}
C {opin.sym} 340 -1040 0 0 {name=p6 lab=clkg}
C {opin.sym} 1000 -440 0 0 {name=p7 lab=ph1}
C {opin.sym} 1200 -320 0 0 {name=p8 lab=ph1b}
C {opin.sym} 2260 -300 0 0 {name=p9 lab=ph1d}
C {opin.sym} 2020 -300 0 0 {name=p10 lab=ph1db}
C {opin.sym} 1000 440 0 0 {name=p11 lab=ph2}
C {opin.sym} 1200 320 0 0 {name=p12 lab=ph2b}
C {opin.sym} 2260 300 0 0 {name=p13 lab=ph2d}
C {opin.sym} 2020 300 0 0 {name=p14 lab=ph2db}
C {opin.sym} 1380 -560 0 0 {name=p15 lab=strobe}
C {opin.sym} 2120 600 0 0 {name=p16 lab=dacp}
C {opin.sym} 1960 480 0 0 {name=p17 lab=dacpb}
C {opin.sym} 2120 800 0 0 {name=p18 lab=dacn}
C {opin.sym} 1960 920 0 0 {name=p19 lab=dacnb}
C {iopin.sym} 1400 -1640 0 0 {name=p20 lab=vdd}
C {iopin.sym} 1400 -1600 0 0 {name=p21 lab=vss}

T {Input gate and clock drivers} -240 -1440 0 0 0.35 0.35 {}
T {0.84 both: passes clk only while en is high,
so nothing else toggles with en low} -240 -1380 0 0 0.2 0.2 {}
T {1.68/0.84: the gated clock g for the divider,
the select and the mux, n1 serves as its complement} 360 -1250 0 0 0.2 0.2 {}
T {minimum: about 30 fF of sequencer clock pins} 420 -1050 0 0 0.2 0.2 {}
T {minimum: the divider's clear} 400 -890 0 0 0.2 0.2 {}
C {sdm_nand2.sym} 0 -1200 0 0 {name=xgate W_N=0.84 W_P=0.84}
C {lab_pin.sym} 0 -1250 1 0 {name=l101 lab=vdd}
C {lab_pin.sym} 0 -1150 3 0 {name=l102 lab=vss}
C {sdm_inv.sym} 200 -1200 0 0 {name=xg W_N=0.84 W_P=1.68 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 200 -1250 1 0 {name=l103 lab=vdd}
C {lab_pin.sym} 200 -1150 3 0 {name=l104 lab=vss}
C {sdm_inv.sym} 200 -1040 0 0 {name=xclkg W_N=0.42 W_P=0.84 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 200 -1090 1 0 {name=l105 lab=vdd}
C {lab_pin.sym} 200 -990 3 0 {name=l106 lab=vss}
C {sdm_inv.sym} 200 -880 0 0 {name=xrst W_N=0.42 W_P=0.84 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 200 -930 1 0 {name=l107 lab=vdd}
C {lab_pin.sym} 200 -830 3 0 {name=l108 lab=vss}
C {lab_pin.sym} 120 -1290 1 0 {name=l109 lab=n1}
C {lab_pin.sym} 320 -1200 0 1 {name=l110 lab=g}
C {lab_pin.sym} 320 -880 0 1 {name=l111 lab=rst}
N -240 -1260 -80 -1260 {lab=clk}
N -80 -1260 -80 -1210 {lab=clk}
N -80 -1210 -40 -1210 {lab=clk}
N -240 -1140 -80 -1140 {lab=en}
N -80 -1140 -80 -1190 {lab=en}
N -80 -1190 -40 -1190 {lab=en}
N 40 -1200 120 -1200 {lab=n1}
N 120 -1200 160 -1200 {lab=n1}
N 120 -1290 120 -1200 {lab=n1}
N 120 -1200 120 -1040 {lab=n1}
N 120 -1040 160 -1040 {lab=n1}
N 240 -1200 320 -1200 {lab=g}
N 240 -1040 340 -1040 {lab=clkg}
N -240 -880 160 -880 {lab=clk_en}
N 240 -880 320 -880 {lab=rst}

T {Divide-by-two} 700 -1440 0 0 0.35 0.35 {}
T {Master-slave toggle of minimum pass gates, a NAND master (high in reset) and a NOR slave
(low in reset), each with its keeper. q is held at 0 while clk_en is low. The master's NAND
holds dmx high in reset, so a release while g is high leaves q low.} 700 -815 0 0 0.2 0.2 {}
C {sdm_pass.sym} 780 -1100 0 0 {name=xdiv_in}
C {lab_pin.sym} 780 -1150 1 0 {name=l201 lab=g}
C {lab_pin.sym} 810 -1150 1 0 {name=l202 lab=vdd}
C {lab_pin.sym} 780 -1050 3 0 {name=l203 lab=n1}
C {lab_pin.sym} 810 -1050 3 0 {name=l204 lab=vss}
C {sdm_nand2.sym} 1000 -1090 0 0 {name=xdiv_m W_N=0.42 W_P=0.84}
C {lab_pin.sym} 1000 -1140 1 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1000 -1040 3 0 {name=l206 lab=vss}
C {lab_pin.sym} 930 -1080 3 0 {name=l207 lab=clk_en}
C {sdm_inv.sym} 1040 -960 0 1 {name=xdiv_mfb W_N=0.42 W_P=0.84 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 1040 -1010 1 0 {name=l208 lab=vdd}
C {lab_pin.sym} 1040 -910 3 0 {name=l209 lab=vss}
C {sdm_pass.sym} 900 -960 0 1 {name=xdiv_mhold}
C {lab_pin.sym} 900 -1010 1 0 {name=l210 lab=n1}
C {lab_pin.sym} 870 -1010 1 0 {name=l211 lab=vdd}
C {lab_pin.sym} 900 -910 3 0 {name=l212 lab=g}
C {lab_pin.sym} 870 -910 3 0 {name=l213 lab=vss}
C {sdm_pass.sym} 1180 -1090 0 0 {name=xdiv_s}
C {lab_pin.sym} 1180 -1140 1 0 {name=l214 lab=n1}
C {lab_pin.sym} 1210 -1140 1 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1180 -1040 3 0 {name=l216 lab=g}
C {lab_pin.sym} 1210 -1040 3 0 {name=l217 lab=vss}
C {sdm_nor2.sym} 1400 -1080 0 0 {name=xdiv_q W_N=0.42 W_P=0.84}
C {lab_pin.sym} 1400 -1130 1 0 {name=l218 lab=vdd}
C {lab_pin.sym} 1400 -1030 3 0 {name=l219 lab=vss}
C {lab_pin.sym} 1330 -1070 3 0 {name=l220 lab=rst}
C {sdm_inv.sym} 1540 -1080 0 0 {name=xdiv_qb W_N=0.42 W_P=0.84 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 1540 -1130 1 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1540 -1030 3 0 {name=l222 lab=vss}
C {sdm_pass.sym} 1300 -960 0 1 {name=xdiv_shold}
C {lab_pin.sym} 1300 -1010 1 0 {name=l223 lab=g}
C {lab_pin.sym} 1270 -1010 1 0 {name=l224 lab=vdd}
C {lab_pin.sym} 1300 -910 3 0 {name=l225 lab=n1}
C {lab_pin.sym} 1270 -910 3 0 {name=l226 lab=vss}
N 820 -1100 840 -1100 {lab=dm}
N 840 -1100 960 -1100 {lab=dm}
N 840 -1100 840 -960 {lab=dm}
N 840 -960 860 -960 {lab=dm}
N 960 -1080 930 -1080 {lab=clk_en}
N 1040 -1090 1100 -1090 {lab=dmx}
N 1100 -1090 1140 -1090 {lab=dmx}
N 1100 -1090 1100 -960 {lab=dmx}
N 1100 -960 1080 -960 {lab=dmx}
N 1000 -960 940 -960 {lab=dmfb}
N 1220 -1090 1240 -1090 {lab=ds}
N 1240 -1090 1360 -1090 {lab=ds}
N 1240 -1090 1240 -960 {lab=ds}
N 1240 -960 1260 -960 {lab=ds}
N 1360 -1070 1330 -1070 {lab=rst}
N 1440 -1080 1470 -1080 {lab=q}
N 1470 -1080 1500 -1080 {lab=q}
N 1470 -1080 1470 -1260 {lab=q}
N 1580 -1080 1620 -1080 {lab=qb}
N 1620 -1080 1620 -960 {lab=qb}
N 1620 -960 1340 -960 {lab=qb}
N 1620 -960 1620 -840 {lab=qb}
N 1620 -840 700 -840 {lab=qb}
N 700 -840 700 -1100 {lab=qb}
N 700 -1100 740 -1100 {lab=qb}

T {Mode select and clock mux} 1800 -1440 0 0 0.35 0.35 {}
T {mode_q is taken only while g and q
are both low (e), so the mux never glitches} 1800 -1380 0 0 0.2 0.2 {}
T {0.84 both} 2940 -1290 0 0 0.2 0.2 {}
C {sdm_nor2.sym} 1900 -1080 0 0 {name=xsel_e W_N=0.42 W_P=0.84}
C {lab_pin.sym} 1900 -1130 1 0 {name=l301 lab=vdd}
C {lab_pin.sym} 1900 -1030 3 0 {name=l302 lab=vss}
C {lab_pin.sym} 1840 -1090 1 0 {name=l303 lab=g}
C {sdm_inv.sym} 2060 -1080 0 0 {name=xsel_eb W_N=0.42 W_P=0.84 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 2060 -1130 1 0 {name=l304 lab=vdd}
C {lab_pin.sym} 2060 -1030 3 0 {name=l305 lab=vss}
C {sdm_pass.sym} 2340 -1080 0 0 {name=xsel_in}
C {lab_pin.sym} 2370 -1130 1 0 {name=l306 lab=vdd}
C {lab_pin.sym} 2370 -1030 3 0 {name=l307 lab=vss}
C {sdm_inv.sym} 2500 -1080 0 0 {name=xsel_b W_N=0.42 W_P=0.84 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 2500 -1130 1 0 {name=l308 lab=vdd}
C {lab_pin.sym} 2500 -1030 3 0 {name=l309 lab=vss}
C {sdm_inv.sym} 2660 -1080 0 0 {name=xsel W_N=0.42 W_P=0.84 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 2660 -1130 1 0 {name=l310 lab=vdd}
C {lab_pin.sym} 2660 -1030 3 0 {name=l311 lab=vss}
C {sdm_pass.sym} 2560 -880 0 1 {name=xsel_hold}
C {lab_pin.sym} 2530 -930 1 0 {name=l312 lab=vdd}
C {lab_pin.sym} 2530 -830 3 0 {name=l313 lab=vss}
C {sdm_nand2.sym} 2960 -1180 0 0 {name=xmux0 W_N=0.84 W_P=0.84}
C {lab_pin.sym} 2960 -1230 1 0 {name=l314 lab=vdd}
C {lab_pin.sym} 2960 -1130 3 0 {name=l315 lab=vss}
C {lab_pin.sym} 2900 -1190 1 0 {name=l316 lab=g}
C {sdm_nand2.sym} 2960 -1000 0 0 {name=xmux1 W_N=0.84 W_P=0.84}
C {lab_pin.sym} 2960 -1050 1 0 {name=l317 lab=vdd}
C {lab_pin.sym} 2960 -950 3 0 {name=l318 lab=vss}
C {sdm_nand2.sym} 3120 -1090 0 0 {name=xmux W_N=0.84 W_P=0.84}
C {lab_pin.sym} 3120 -1140 1 0 {name=l319 lab=vdd}
C {lab_pin.sym} 3120 -1040 3 0 {name=l320 lab=vss}
C {sdm_inv.sym} 3280 -1090 0 0 {name=xsckb W_N=0.42 W_P=0.84 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 3280 -1140 1 0 {name=l321 lab=vdd}
C {lab_pin.sym} 3280 -1040 3 0 {name=l322 lab=vss}
C {lab_pin.sym} 3200 -1160 1 0 {name=l323 lab=sck}
C {lab_pin.sym} 3400 -1090 0 1 {name=l324 lab=sckb}
N 1470 -1260 1820 -1260 {lab=q}
N 1820 -1260 1820 -1070 {lab=q}
N 1820 -1070 1860 -1070 {lab=q}
N 1820 -1260 2840 -1260 {lab=q}
N 2840 -1260 2840 -1010 {lab=q}
N 2840 -1010 2920 -1010 {lab=q}
N 1860 -1090 1840 -1090 {lab=g}
N 1940 -1080 1980 -1080 {lab=e}
N 1980 -1080 2020 -1080 {lab=e}
N 1980 -1080 1980 -980 {lab=e}
N 1980 -980 2340 -980 {lab=e}
N 2340 -980 2340 -1030 {lab=e}
N 2340 -980 2560 -980 {lab=e}
N 2560 -980 2560 -930 {lab=e}
N 2100 -1080 2140 -1080 {lab=eb}
N 2140 -1080 2140 -1160 {lab=eb}
N 2140 -1160 2340 -1160 {lab=eb}
N 2340 -1160 2340 -1130 {lab=eb}
N 2140 -1080 2140 -780 {lab=eb}
N 2140 -780 2560 -780 {lab=eb}
N 2560 -780 2560 -830 {lab=eb}
N 2380 -1080 2420 -1080 {lab=ml}
N 2420 -1080 2460 -1080 {lab=ml}
N 2420 -1080 2420 -880 {lab=ml}
N 2420 -880 2520 -880 {lab=ml}
N 2540 -1080 2580 -1080 {lab=mselb}
N 2580 -1080 2620 -1080 {lab=mselb}
N 2580 -1080 2580 -1220 {lab=mselb}
N 2580 -1220 2880 -1220 {lab=mselb}
N 2880 -1220 2880 -1170 {lab=mselb}
N 2880 -1170 2920 -1170 {lab=mselb}
N 2700 -1080 2740 -1080 {lab=msel}
N 2740 -1080 2740 -880 {lab=msel}
N 2740 -880 2600 -880 {lab=msel}
N 2740 -1080 2800 -1080 {lab=msel}
N 2800 -1080 2800 -990 {lab=msel}
N 2800 -990 2920 -990 {lab=msel}
N 2920 -1190 2900 -1190 {lab=g}
N 3000 -1180 3040 -1180 {lab=a0}
N 3040 -1180 3040 -1100 {lab=a0}
N 3040 -1100 3080 -1100 {lab=a0}
N 3000 -1000 3060 -1000 {lab=a1}
N 3060 -1000 3060 -1080 {lab=a1}
N 3060 -1080 3080 -1080 {lab=a1}
N 3160 -1090 3200 -1090 {lab=sck}
N 3200 -1090 3240 -1090 {lab=sck}
N 3200 -1160 3200 -1090 {lab=sck}
N 3320 -1090 3400 -1090 {lab=sckb}

T {Run latch} -700 -300 0 0 0.35 0.35 {}
T {Passes clk_en while sck is high and holds it while sck is low,
cleared at once by clk_en low. run changes only while sck is high,
so phase 2 never starts short. The first phase 1 after enable can
start late by the latch's delay.} -700 260 0 0 0.2 0.2 {}
C {sdm_pass.sym} -600 0 0 0 {name=xrun_in}
C {lab_pin.sym} -600 -50 1 0 {name=l401 lab=sckb}
C {lab_pin.sym} -570 -50 1 0 {name=l402 lab=vdd}
C {lab_pin.sym} -600 50 3 0 {name=l403 lab=sck}
C {lab_pin.sym} -570 50 3 0 {name=l404 lab=vss}
C {lab_pin.sym} -680 0 0 0 {name=l405 lab=clk_en}
C {sdm_nand2.sym} -400 10 0 0 {name=xrun_m W_N=0.42 W_P=0.84}
C {lab_pin.sym} -400 -40 1 0 {name=l406 lab=vdd}
C {lab_pin.sym} -400 60 3 0 {name=l407 lab=vss}
C {lab_pin.sym} -470 20 3 0 {name=l408 lab=clk_en}
C {sdm_inv.sym} -240 10 0 0 {name=xrun W_N=0.42 W_P=0.84 L_N=0.15 L_P=0.2}
C {lab_pin.sym} -240 -40 1 0 {name=l409 lab=vdd}
C {lab_pin.sym} -240 60 3 0 {name=l410 lab=vss}
C {sdm_pass.sym} -480 160 0 1 {name=xrun_hold}
C {lab_pin.sym} -480 110 1 0 {name=l411 lab=sck}
C {lab_pin.sym} -510 110 1 0 {name=l412 lab=vdd}
C {lab_pin.sym} -480 210 3 0 {name=l413 lab=sckb}
C {lab_pin.sym} -510 210 3 0 {name=l414 lab=vss}
N -680 0 -640 0 {lab=clk_en}
N -560 0 -520 0 {lab=rm}
N -520 0 -440 0 {lab=rm}
N -520 0 -520 160 {lab=rm}
N -440 20 -470 20 {lab=clk_en}
N -360 10 -280 10 {lab=runb}
N -200 10 -160 10 {lab=run}
N -160 10 -160 160 {lab=run}
N -160 160 -440 160 {lab=run}
N -160 10 560 10 {lab=run}
N 560 10 560 -160 {lab=run}
N 560 -160 660 -160 {lab=run}
N 560 10 560 160 {lab=run}
N 560 160 660 160 {lab=run}

T {Non-overlap gates and phase drivers} 520 -740 0 0 0.35 0.35 {}
T {1.0 um: each phase waits for its
sample clock, run, and the other
delayed phase to have fallen} 600 -400 0 0 0.2 0.2 {}
T {Drivers sized for the lines' loads in both integrators (first one extracted)
and the top-level wires, about 1.7 um of PMOS per 100 fF. The complements
load more because they drive the switches' 12 um PMOS.} 520 -695 0 0 0.2 0.2 {}
T {2.0/0.7: ph1, 120 fF} 800 -270 0 0 0.2 0.2 {}
T {3.0/1.05:
ph1b, 175 fF} 1240 -370 0 0 0.2 0.2 {}
T {2.0/0.7: ph2, 120 fF} 800 250 0 0 0.2 0.2 {}
T {3.0/1.05:
ph2b, 180 fF} 1240 340 0 0 0.2 0.2 {}
C {sdm_nand3.sym} 700 -160 0 0 {name=xx1 W_N=1 W_P=1}
C {lab_pin.sym} 700 -210 1 0 {name=l501 lab=vdd}
C {lab_pin.sym} 700 -110 3 0 {name=l502 lab=vss}
C {lab_pin.sym} 640 -180 1 0 {name=l503 lab=sck}
C {sdm_inv.sym} 860 -160 0 0 {name=xph1 W_N=0.7 W_P=2.0 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 860 -210 1 0 {name=l504 lab=vdd}
C {lab_pin.sym} 860 -110 3 0 {name=l505 lab=vss}
C {sdm_inv.sym} 1080 -320 0 0 {name=xph1b W_N=1.05 W_P=3.0 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 1080 -370 1 0 {name=l506 lab=vdd}
C {lab_pin.sym} 1080 -270 3 0 {name=l507 lab=vss}
C {sdm_nand3.sym} 700 160 2 1 {name=xx2 W_N=1 W_P=1}
C {lab_pin.sym} 700 110 1 0 {name=l511 lab=vss}
C {lab_pin.sym} 700 210 3 0 {name=l512 lab=vdd}
C {lab_pin.sym} 640 180 3 0 {name=l513 lab=sckb}
C {sdm_inv.sym} 860 160 0 0 {name=xph2 W_N=0.7 W_P=2.0 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 860 110 1 0 {name=l514 lab=vdd}
C {lab_pin.sym} 860 210 3 0 {name=l515 lab=vss}
C {sdm_inv.sym} 1080 320 0 0 {name=xph2b W_N=1.05 W_P=3.0 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 1080 270 1 0 {name=l516 lab=vdd}
C {lab_pin.sym} 1080 370 3 0 {name=l517 lab=vss}
N 640 -180 660 -180 {lab=sck}
N 750 -160 820 -160 {lab=x1}
N 900 -160 960 -160 {lab=ph1}
N 960 -160 1360 -160 {lab=ph1}
N 960 -160 960 -320 {lab=ph1}
N 960 -320 1040 -320 {lab=ph1}
N 960 -320 960 -440 {lab=ph1}
N 960 -440 1000 -440 {lab=ph1}
N 960 -440 960 -560 {lab=ph1}
N 960 -560 1040 -560 {lab=ph1}
N 1120 -320 1200 -320 {lab=ph1b}
N 640 180 660 180 {lab=sckb}
N 750 160 820 160 {lab=x2}
N 900 160 960 160 {lab=ph2}
N 960 160 1360 160 {lab=ph2}
N 960 160 960 320 {lab=ph2}
N 960 320 1040 320 {lab=ph2}
N 960 320 960 440 {lab=ph2}
N 960 440 1000 440 {lab=ph2}
N 1120 320 1200 320 {lab=ph2b}

T {Strobe} 1040 -740 0 0 0.35 0.35 {}
T {0.5 um NMOS: strobe
rises 0.2 ns or more
after ph1 at ff_hot} 1095 -665 0 0 0.2 0.2 {}
T {1.0 PMOS: the
comparator's 5 fF
clock input} 1275 -665 0 0 0.2 0.2 {}
C {sdm_inv.sym} 1080 -560 0 0 {name=xstb_b W_N=0.42 W_P=0.84 L_N=0.5 L_P=0.2}
C {lab_pin.sym} 1080 -610 1 0 {name=l601 lab=vdd}
C {lab_pin.sym} 1080 -510 3 0 {name=l602 lab=vss}
C {sdm_inv.sym} 1260 -560 0 0 {name=xstb W_N=0.42 W_P=1.0 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 1260 -610 1 0 {name=l603 lab=vdd}
C {lab_pin.sym} 1260 -510 3 0 {name=l604 lab=vss}
N 1120 -560 1220 -560 {lab=strobeb}
N 1300 -560 1380 -560 {lab=strobe}

T {Delay stages and feedback} 1360 -460 0 0 0.35 0.35 {}
T {e: 8 um NMOS sets the lag,
2.6 to 2.8 ns at ff_hot. The
0.2 um PMOS ends the delayed
phase soon after its phase} 1340 -400 0 0 0.2 0.2 {}
T {s: squares
the slow edge} 1560 -330 0 0 0.2 0.2 {}
T {2.5/0.9:
ph1db, 145 fF} 1840 -400 0 0 0.2 0.2 {}
T {1.5/0.55:
ph1d, 90 fF} 2080 -400 0 0 0.2 0.2 {}
T {f: 2 um PMOS holds the other
phase off at least 1.3 ns after
this delayed phase falls (ff_hot)} 2340 -320 0 0 0.2 0.2 {}
T {1.2/0.6: also drives
the two DAC NANDs} 1470 280 0 0 0.2 0.2 {}
T {1.2/0.42:
ph2db, 70 fF} 1840 340 0 0 0.2 0.2 {}
T {1.0/0.42:
ph2d, 60 fF} 2080 340 0 0 0.2 0.2 {}
C {sdm_inv.sym} 1400 -160 0 0 {name=xe1 W_N=0.42 W_P=0.84 L_N=8 L_P=0.2}
C {lab_pin.sym} 1400 -210 1 0 {name=l701 lab=vdd}
C {lab_pin.sym} 1400 -110 3 0 {name=l702 lab=vss}
C {sdm_inv.sym} 1640 -160 0 0 {name=xs1 W_N=0.42 W_P=0.84 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 1640 -210 1 0 {name=l703 lab=vdd}
C {lab_pin.sym} 1640 -110 3 0 {name=l704 lab=vss}
C {sdm_inv.sym} 1880 -160 0 0 {name=xph1db W_N=0.9 W_P=2.5 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 1880 -210 1 0 {name=l705 lab=vdd}
C {lab_pin.sym} 1880 -110 3 0 {name=l706 lab=vss}
C {sdm_inv.sym} 2120 -160 0 0 {name=xph1d W_N=0.55 W_P=1.5 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 2120 -210 1 0 {name=l707 lab=vdd}
C {lab_pin.sym} 2120 -110 3 0 {name=l708 lab=vss}
C {sdm_inv.sym} 2360 -160 0 0 {name=xf1 W_N=0.42 W_P=0.84 L_N=0.15 L_P=2.0}
C {lab_pin.sym} 2360 -210 1 0 {name=l709 lab=vdd}
C {lab_pin.sym} 2360 -110 3 0 {name=l710 lab=vss}
C {sdm_inv.sym} 1400 160 0 0 {name=xe2 W_N=0.42 W_P=0.84 L_N=8 L_P=0.2}
C {lab_pin.sym} 1400 110 1 0 {name=l711 lab=vdd}
C {lab_pin.sym} 1400 210 3 0 {name=l712 lab=vss}
C {sdm_inv.sym} 1640 160 0 0 {name=xs2 W_N=0.6 W_P=1.2 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 1640 110 1 0 {name=l713 lab=vdd}
C {lab_pin.sym} 1640 210 3 0 {name=l714 lab=vss}
C {sdm_inv.sym} 1880 160 0 0 {name=xph2db W_N=0.42 W_P=1.2 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 1880 110 1 0 {name=l715 lab=vdd}
C {lab_pin.sym} 1880 210 3 0 {name=l716 lab=vss}
C {sdm_inv.sym} 2120 160 0 0 {name=xph2d W_N=0.42 W_P=1.0 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 2120 110 1 0 {name=l717 lab=vdd}
C {lab_pin.sym} 2120 210 3 0 {name=l718 lab=vss}
C {sdm_inv.sym} 2360 160 0 0 {name=xf2 W_N=0.42 W_P=0.84 L_N=0.15 L_P=2.0}
C {lab_pin.sym} 2360 110 1 0 {name=l719 lab=vdd}
C {lab_pin.sym} 2360 210 3 0 {name=l720 lab=vss}
N 1440 -160 1600 -160 {lab=e1}
N 1680 -160 1840 -160 {lab=s1}
N 1920 -160 1980 -160 {lab=ph1db}
N 1980 -160 2080 -160 {lab=ph1db}
N 1980 -160 1980 -300 {lab=ph1db}
N 1980 -300 2020 -300 {lab=ph1db}
N 2160 -160 2220 -160 {lab=ph1d}
N 2220 -160 2320 -160 {lab=ph1d}
N 2220 -160 2220 -300 {lab=ph1d}
N 2220 -300 2260 -300 {lab=ph1d}
N 2400 -160 2460 -160 {lab=f1}
N 2460 -160 2460 -40 {lab=f1}
N 2460 -40 600 -40 {lab=f1}
N 600 -40 600 140 {lab=f1}
N 600 140 660 140 {lab=f1}
N 1440 160 1600 160 {lab=e2}
N 1680 160 1720 160 {lab=s2}
N 1720 160 1840 160 {lab=s2}
N 1920 160 1980 160 {lab=ph2db}
N 1980 160 2080 160 {lab=ph2db}
N 1980 160 1980 300 {lab=ph2db}
N 1980 300 2020 300 {lab=ph2db}
N 2160 160 2220 160 {lab=ph2d}
N 2220 160 2320 160 {lab=ph2d}
N 2220 160 2220 300 {lab=ph2d}
N 2220 300 2260 300 {lab=ph2d}
N 2400 160 2480 160 {lab=f2}
N 2480 160 2480 40 {lab=f2}
N 2480 40 620 40 {lab=f2}
N 620 40 620 -140 {lab=f2}
N 620 -140 660 -140 {lab=f2}

T {DAC drivers} 1480 460 0 0 0.35 0.35 {}
T {dout changes at the strobe while s2 is low,
so the DAC lines never glitch} 1480 960 0 0 0.2 0.2 {}
T {minimum: doutb} 1665 825 0 0 0.2 0.2 {}
T {1.7/1.2: dacpb, 100 fF} 1620 535 0 0 0.2 0.2 {}
T {1.2/0.42: dacp, 70 fF} 2100 640 0 0 0.2 0.2 {}
T {1.7/1.2: dacnb, 100 fF} 1660 935 0 0 0.2 0.2 {}
T {1.2/0.42: dacn, 70 fF} 2100 760 0 0 0.2 0.2 {}
C {sdm_nand2.sym} 1840 600 2 1 {name=xdacp_x W_N=1.2 W_P=1.7}
C {lab_pin.sym} 1840 550 1 0 {name=l801 lab=vss}
C {lab_pin.sym} 1840 650 3 0 {name=l802 lab=vdd}
C {sdm_inv.sym} 2000 600 2 1 {name=xdacp W_N=0.42 W_P=1.2 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 2000 550 1 0 {name=l803 lab=vss}
C {lab_pin.sym} 2000 650 3 0 {name=l804 lab=vdd}
C {sdm_nand2.sym} 1840 800 0 0 {name=xdacn_x W_N=1.2 W_P=1.7}
C {lab_pin.sym} 1840 750 1 0 {name=l805 lab=vdd}
C {lab_pin.sym} 1840 850 3 0 {name=l806 lab=vss}
C {sdm_inv.sym} 2000 800 0 0 {name=xdacn W_N=0.42 W_P=1.2 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 2000 750 1 0 {name=l807 lab=vdd}
C {lab_pin.sym} 2000 850 3 0 {name=l808 lab=vss}
C {sdm_inv.sym} 1620 810 0 0 {name=xdoutb W_N=0.42 W_P=0.84 L_N=0.15 L_P=0.2}
C {lab_pin.sym} 1620 760 1 0 {name=l809 lab=vdd}
C {lab_pin.sym} 1620 860 3 0 {name=l810 lab=vss}
N 1720 160 1720 700 {lab=s2}
N 1720 700 1760 700 {lab=s2}
N 1760 610 1760 700 {lab=s2}
N 1760 700 1760 790 {lab=s2}
N 1760 610 1800 610 {lab=s2}
N 1760 790 1800 790 {lab=s2}
N 1480 590 1540 590 {lab=dout}
N 1540 590 1800 590 {lab=dout}
N 1540 590 1540 810 {lab=dout}
N 1540 810 1580 810 {lab=dout}
N 1660 810 1800 810 {lab=doutb}
N 1880 600 1920 600 {lab=dacpb}
N 1920 600 1960 600 {lab=dacpb}
N 1920 600 1920 480 {lab=dacpb}
N 1920 480 1960 480 {lab=dacpb}
N 2040 600 2120 600 {lab=dacp}
N 1880 800 1920 800 {lab=dacnb}
N 1920 800 1960 800 {lab=dacnb}
N 1920 800 1920 920 {lab=dacnb}
N 1920 920 1960 920 {lab=dacnb}
N 2040 800 2120 800 {lab=dacn}
