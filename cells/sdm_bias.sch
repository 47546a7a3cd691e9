v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
sdm_bias.sch          cascode bias mirror and vcm divider
=============================================================================} -400 -900 0 0 0.3 0.3 {}
T {Each mirror unit is a self-cascode pair on one gate line: the wide top device holds the long} -400 -720 0 0 0.25 0.25 {}
T {bottom device at the same drain voltage in every unit, so the bottoms set the current and the} -400 -690 0 0 0.25 0.25 {}
T {tops are the cascodes. The reference needs only one gate-source drop at the ibias pin.} -400 -660 0 0 0.25 0.25 {}
T {mode_q = 1 turns off the B half of each output by its cascode gate (gcn, gcp). No switch carries} -400 -630 0 0 0.25 0.25 {}
T {bias current, so the half current is exact to matching at every corner.} -400 -600 0 0 0.25 0.25 {}
T {en low: the series switch opens the ibias pin, gn is pulled to vss and gp to vdd, the outputs} -400 -570 0 0 0.25 0.25 {}
T {ibn* to vss and ibp* to vdd. PMOS units are lvt: a standard PMOS pair needs 1.3 V at 1.8 V.} -400 -540 0 0 0.25 0.25 {}
C {ipin.sym} -350 -300 0 0 {name=p1 lab=ibias}
C {ipin.sym} -350 -270 0 0 {name=p2 lab=en}
C {ipin.sym} -350 -240 0 0 {name=p3 lab=mode_q}
C {iopin.sym} -350 -210 0 0 {name=p4 lab=vrefp}
C {iopin.sym} -350 -180 0 0 {name=p5 lab=vrefn}
C {opin.sym} -350 -150 0 0 {name=p6 lab=vcm}
C {opin.sym} -350 -120 0 0 {name=p7 lab=ibn1}
C {opin.sym} -350 -90 0 0 {name=p8 lab=ibp1}
C {opin.sym} -350 -60 0 0 {name=p9 lab=ibn2}
C {opin.sym} -350 -30 0 0 {name=p10 lab=ibp2}
C {iopin.sym} -350 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -350 30 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {en inverter, 0.5 um long: a short PMOS leaks 50 nA at ff_hot} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MEN L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 720 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {en inverter, long for leakage} 770 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MQP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l10 lab=mode_qb}
C {lab_pin.sym} 1380 0 0 0 {name=l11 lab=mode_q}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=vdd}
T {mode_q inverter, long for leakage} 1470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MQN L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=mode_qb}
C {lab_pin.sym} 2120 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l15 lab=mode_q}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=vss}
T {mode_q inverter, long for leakage} 2170 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=MSN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=ibias}
C {lab_pin.sym} 20 190 0 1 {name=l18 lab=gn}
C {lab_pin.sym} -20 160 0 0 {name=l19 lab=en}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vss}
T {lvt series switch: conducts at gn 0.89 V, ss_cold; 0.5 um long for leakage} 70 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=MSP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l21 lab=gn}
C {lab_pin.sym} 720 190 0 1 {name=l22 lab=ibias}
C {lab_pin.sym} 680 160 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 720 160 0 1 {name=l24 lab=vdd}
T {PMOS half of the series switch, standard Vt: an lvt one leaks 70 nA at ff_hot} 770 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MOG L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l25 lab=gn}
C {lab_pin.sym} 1420 190 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1380 160 0 0 {name=l27 lab=enb}
C {lab_pin.sym} 1420 160 0 1 {name=l28 lab=vss}
T {pulls gn off; long, so its leak steals nothing from ibias} 1470 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MNRB1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l29 lab=xr}
C {lab_pin.sym} 2120 190 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2080 160 0 0 {name=l31 lab=gn}
C {lab_pin.sym} 2120 160 0 1 {name=l32 lab=vss}
T {long bottom unit, 2.5 uA: sets the current, 8 um2 for matching} 2170 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNRT1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=gn}
C {lab_pin.sym} 20 350 0 1 {name=l34 lab=xr}
C {lab_pin.sym} -20 320 0 0 {name=l35 lab=gn}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=vss}
T {cascode unit, 8x the bottom aspect: bottom near saturation} 70 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MNRB2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l37 lab=xr}
C {lab_pin.sym} 720 350 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 680 320 0 0 {name=l39 lab=gn}
C {lab_pin.sym} 720 320 0 1 {name=l40 lab=vss}
T {long bottom unit, 2.5 uA: sets the current, 8 um2 for matching} 770 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MNRT2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l41 lab=gn}
C {lab_pin.sym} 1420 350 0 1 {name=l42 lab=xr}
C {lab_pin.sym} 1380 320 0 0 {name=l43 lab=gn}
C {lab_pin.sym} 1420 320 0 1 {name=l44 lab=vss}
T {cascode unit, 8x the bottom aspect: bottom near saturation} 1470 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=MGNN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l45 lab=gn}
C {lab_pin.sym} 2120 350 0 1 {name=l46 lab=gcn}
C {lab_pin.sym} 2080 320 0 0 {name=l47 lab=mode_qb}
C {lab_pin.sym} 2120 320 0 1 {name=l48 lab=vss}
T {minimum mode gate switch: no DC current} 2170 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MGNP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l49 lab=gcn}
C {lab_pin.sym} 20 510 0 1 {name=l50 lab=gn}
C {lab_pin.sym} -20 480 0 0 {name=l51 lab=mode_q}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=vdd}
T {minimum, PMOS half of the gate switch} 70 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=MGNO L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 450 0 1 {name=l53 lab=gcn}
C {lab_pin.sym} 720 510 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 680 480 0 0 {name=l55 lab=mode_q}
C {lab_pin.sym} 720 480 0 1 {name=l56 lab=vss}
T {minimum: holds the B cascodes off} 770 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=MN1AB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l57 lab=x1a}
C {lab_pin.sym} 1420 510 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1380 480 0 0 {name=l59 lab=gn}
C {lab_pin.sym} 1420 480 0 1 {name=l60 lab=vss}
T {long bottom unit, 2.5 uA: sets the current, 8 um2 for matching} 1470 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=MN1AT L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l61 lab=ibp1}
C {lab_pin.sym} 2120 510 0 1 {name=l62 lab=x1a}
C {lab_pin.sym} 2080 480 0 0 {name=l63 lab=gn}
C {lab_pin.sym} 2120 480 0 1 {name=l64 lab=vss}
T {cascode unit, 8x the bottom aspect: bottom near saturation} 2170 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MN1BB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l65 lab=x1b}
C {lab_pin.sym} 20 670 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -20 640 0 0 {name=l67 lab=gn}
C {lab_pin.sym} 20 640 0 1 {name=l68 lab=vss}
T {long bottom unit, 2.5 uA: sets the current, 8 um2 for matching} 70 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=MN1BT L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 610 0 1 {name=l69 lab=ibp1}
C {lab_pin.sym} 720 670 0 1 {name=l70 lab=x1b}
C {lab_pin.sym} 680 640 0 0 {name=l71 lab=gcn}
C {lab_pin.sym} 720 640 0 1 {name=l72 lab=vss}
T {cascode of the switched half leg} 770 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 640 0 0 {name=MOP1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 610 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1420 670 0 1 {name=l74 lab=ibp1}
C {lab_pin.sym} 1380 640 0 0 {name=l75 lab=en}
C {lab_pin.sym} 1420 640 0 1 {name=l76 lab=vdd}
T {minimum power-down pull-up: no DC current} 1470 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=MN2AB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l77 lab=x2a}
C {lab_pin.sym} 2120 670 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2080 640 0 0 {name=l79 lab=gn}
C {lab_pin.sym} 2120 640 0 1 {name=l80 lab=vss}
T {long bottom unit, 2.5 uA: sets the current, 8 um2 for matching} 2170 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN2AT L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l81 lab=ibp2}
C {lab_pin.sym} 20 830 0 1 {name=l82 lab=x2a}
C {lab_pin.sym} -20 800 0 0 {name=l83 lab=gn}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=vss}
T {cascode unit, 8x the bottom aspect: bottom near saturation} 70 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MN2BB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l85 lab=x2b}
C {lab_pin.sym} 720 830 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 680 800 0 0 {name=l87 lab=gn}
C {lab_pin.sym} 720 800 0 1 {name=l88 lab=vss}
T {long bottom unit, 2.5 uA: sets the current, 8 um2 for matching} 770 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MN2BT L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l89 lab=ibp2}
C {lab_pin.sym} 1420 830 0 1 {name=l90 lab=x2b}
C {lab_pin.sym} 1380 800 0 0 {name=l91 lab=gcn}
C {lab_pin.sym} 1420 800 0 1 {name=l92 lab=vss}
T {cascode of the switched half leg} 1470 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MOP2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2120 830 0 1 {name=l94 lab=ibp2}
C {lab_pin.sym} 2080 800 0 0 {name=l95 lab=en}
C {lab_pin.sym} 2120 800 0 1 {name=l96 lab=vdd}
T {minimum power-down pull-up: no DC current} 2170 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNP1B L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l97 lab=xp}
C {lab_pin.sym} 20 990 0 1 {name=l98 lab=vss}
C {lab_pin.sym} -20 960 0 0 {name=l99 lab=gn}
C {lab_pin.sym} 20 960 0 1 {name=l100 lab=vss}
T {long bottom unit, 2.5 uA: sets the current, 8 um2 for matching} 70 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=MNP1T L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l101 lab=gp}
C {lab_pin.sym} 720 990 0 1 {name=l102 lab=xp}
C {lab_pin.sym} 680 960 0 0 {name=l103 lab=gn}
C {lab_pin.sym} 720 960 0 1 {name=l104 lab=vss}
T {cascode unit, 8x the bottom aspect: bottom near saturation} 770 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=MNP2B L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 930 0 1 {name=l105 lab=xp}
C {lab_pin.sym} 1420 990 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1380 960 0 0 {name=l107 lab=gn}
C {lab_pin.sym} 1420 960 0 1 {name=l108 lab=vss}
T {long bottom unit, 2.5 uA: sets the current, 8 um2 for matching} 1470 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=MNP2T L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l109 lab=gp}
C {lab_pin.sym} 2120 990 0 1 {name=l110 lab=xp}
C {lab_pin.sym} 2080 960 0 0 {name=l111 lab=gn}
C {lab_pin.sym} 2120 960 0 1 {name=l112 lab=vss}
T {cascode unit, 8x the bottom aspect: bottom near saturation} 2170 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MPR1B L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 20 1150 0 1 {name=l114 lab=yr}
C {lab_pin.sym} -20 1120 0 0 {name=l115 lab=gp}
C {lab_pin.sym} 20 1120 0 1 {name=l116 lab=vdd}
T {long lvt bottom unit, 2.5 uA: 16 um2 for matching} 70 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1120 0 0 {name=MPR1T L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1090 0 1 {name=l117 lab=yr}
C {lab_pin.sym} 720 1150 0 1 {name=l118 lab=gp}
C {lab_pin.sym} 680 1120 0 0 {name=l119 lab=gp}
C {lab_pin.sym} 720 1120 0 1 {name=l120 lab=vdd}
T {cascode unit, lvt, 8x the bottom aspect} 770 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1120 0 0 {name=MPR2B L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1420 1150 0 1 {name=l122 lab=yr}
C {lab_pin.sym} 1380 1120 0 0 {name=l123 lab=gp}
C {lab_pin.sym} 1420 1120 0 1 {name=l124 lab=vdd}
T {long lvt bottom unit, 2.5 uA: 16 um2 for matching} 1470 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1120 0 0 {name=MPR2T L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1090 0 1 {name=l125 lab=yr}
C {lab_pin.sym} 2120 1150 0 1 {name=l126 lab=gp}
C {lab_pin.sym} 2080 1120 0 0 {name=l127 lab=gp}
C {lab_pin.sym} 2120 1120 0 1 {name=l128 lab=vdd}
T {cascode unit, lvt, 8x the bottom aspect} 2170 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MOGP L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 20 1310 0 1 {name=l130 lab=gp}
C {lab_pin.sym} -20 1280 0 0 {name=l131 lab=en}
C {lab_pin.sym} 20 1280 0 1 {name=l132 lab=vdd}
T {pulls gp off; long for leakage} 70 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1280 0 0 {name=MGPP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1250 0 1 {name=l133 lab=gcp}
C {lab_pin.sym} 720 1310 0 1 {name=l134 lab=gp}
C {lab_pin.sym} 680 1280 0 0 {name=l135 lab=mode_q}
C {lab_pin.sym} 720 1280 0 1 {name=l136 lab=vdd}
T {minimum mode gate switch: no DC current} 770 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1280 0 0 {name=MGPN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 1 {name=l137 lab=gp}
C {lab_pin.sym} 1420 1310 0 1 {name=l138 lab=gcp}
C {lab_pin.sym} 1380 1280 0 0 {name=l139 lab=mode_qb}
C {lab_pin.sym} 1420 1280 0 1 {name=l140 lab=vss}
T {minimum, NMOS half of the gate switch} 1470 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1280 0 0 {name=MGPO L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2120 1310 0 1 {name=l142 lab=gcp}
C {lab_pin.sym} 2080 1280 0 0 {name=l143 lab=mode_qb}
C {lab_pin.sym} 2120 1280 0 1 {name=l144 lab=vdd}
T {minimum: holds the B cascodes off} 2170 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=MP1AB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 20 1470 0 1 {name=l146 lab=y1a}
C {lab_pin.sym} -20 1440 0 0 {name=l147 lab=gp}
C {lab_pin.sym} 20 1440 0 1 {name=l148 lab=vdd}
T {long lvt bottom unit, 2.5 uA: 16 um2 for matching} 70 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1440 0 0 {name=MP1AT L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1410 0 1 {name=l149 lab=y1a}
C {lab_pin.sym} 720 1470 0 1 {name=l150 lab=ibn1}
C {lab_pin.sym} 680 1440 0 0 {name=l151 lab=gp}
C {lab_pin.sym} 720 1440 0 1 {name=l152 lab=vdd}
T {cascode unit, lvt, 8x the bottom aspect} 770 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1440 0 0 {name=MP1BB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1410 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1420 1470 0 1 {name=l154 lab=y1b}
C {lab_pin.sym} 1380 1440 0 0 {name=l155 lab=gp}
C {lab_pin.sym} 1420 1440 0 1 {name=l156 lab=vdd}
T {long lvt bottom unit, 2.5 uA: 16 um2 for matching} 1470 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1440 0 0 {name=MP1BT L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1410 0 1 {name=l157 lab=y1b}
C {lab_pin.sym} 2120 1470 0 1 {name=l158 lab=ibn1}
C {lab_pin.sym} 2080 1440 0 0 {name=l159 lab=gcp}
C {lab_pin.sym} 2120 1440 0 1 {name=l160 lab=vdd}
T {cascode of the switched half leg} 2170 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MON1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l161 lab=ibn1}
C {lab_pin.sym} 20 1630 0 1 {name=l162 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l163 lab=enb}
C {lab_pin.sym} 20 1600 0 1 {name=l164 lab=vss}
T {minimum power-down pull-down: no DC current} 70 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1600 0 0 {name=MP2AB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 720 1630 0 1 {name=l166 lab=y2a}
C {lab_pin.sym} 680 1600 0 0 {name=l167 lab=gp}
C {lab_pin.sym} 720 1600 0 1 {name=l168 lab=vdd}
T {long lvt bottom unit, 2.5 uA: 16 um2 for matching} 770 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1600 0 0 {name=MP2AT L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l169 lab=y2a}
C {lab_pin.sym} 1420 1630 0 1 {name=l170 lab=ibn2}
C {lab_pin.sym} 1380 1600 0 0 {name=l171 lab=gp}
C {lab_pin.sym} 1420 1600 0 1 {name=l172 lab=vdd}
T {cascode unit, lvt, 8x the bottom aspect} 1470 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1600 0 0 {name=MP2BB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2120 1630 0 1 {name=l174 lab=y2b}
C {lab_pin.sym} 2080 1600 0 0 {name=l175 lab=gp}
C {lab_pin.sym} 2120 1600 0 1 {name=l176 lab=vdd}
T {long lvt bottom unit, 2.5 uA: 16 um2 for matching} 2170 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=MP2BT L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l177 lab=y2b}
C {lab_pin.sym} 20 1790 0 1 {name=l178 lab=ibn2}
C {lab_pin.sym} -20 1760 0 0 {name=l179 lab=gcp}
C {lab_pin.sym} 20 1760 0 1 {name=l180 lab=vdd}
T {cascode of the switched half leg} 70 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1760 0 0 {name=MON2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1730 0 1 {name=l181 lab=ibn2}
C {lab_pin.sym} 720 1790 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 680 1760 0 0 {name=l183 lab=enb}
C {lab_pin.sym} 720 1760 0 1 {name=l184 lab=vss}
T {minimum power-down pull-down: no DC current} 770 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -350 200 0 0 {name=R1 W=1 L=56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -350 170 0 1 {name=l185 lab=vrefp}
C {lab_pin.sym} -350 230 0 1 {name=l186 lab=vcm}
C {lab_pin.sym} -370 200 0 0 {name=l187 lab=vss}
T {18.6 kohm: vcm sees 9.3 kohm, so reset and switch currents move it by mV only; 16 uA from the references while awake} -310 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -350 350 0 0 {name=R2 W=1 L=56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -350 320 0 1 {name=l188 lab=vcm}
C {lab_pin.sym} -350 380 0 1 {name=l189 lab=vcmsw}
C {lab_pin.sym} -370 350 0 0 {name=l190 lab=vss}
T {matches R1 with the switch's 0.1 kohm} -310 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -350 500 0 0 {name=C1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} -350 470 0 1 {name=l191 lab=vcm}
C {lab_pin.sym} -350 530 0 1 {name=l192 lab=vss}
T {3.3 pF: a 1 pF sample dumps little on vcm} -310 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -350 650 0 0 {name=MVS L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -330 620 0 1 {name=l193 lab=vcmsw}
C {lab_pin.sym} -330 680 0 1 {name=l194 lab=vrefn}
C {lab_pin.sym} -370 650 0 0 {name=l195 lab=en}
C {lab_pin.sym} -330 650 0 1 {name=l196 lab=vss}
T {opens the divider asleep; at the vrefn end, where en - vrefn still gives 1 V of drive at 1.62 V, lvt and wide for 0.1 kohm at ss_cold; its gate 0.6 V below its source keeps it off} -290 640 0 0 0.2 0.2 {}
