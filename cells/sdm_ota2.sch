v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
sdm_ota2.sch          second-integrator current-mirror OTA
============================================================} 0 -260 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=inn}
C {opin.sym} -300 60 0 0 {name=p3 lab=outp}
C {opin.sym} -300 90 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 120 0 0 {name=p5 lab=cmfb}
C {opin.sym} -300 150 0 0 {name=p6 lab=vbref}
C {iopin.sym} -300 180 0 0 {name=p7 lab=ibn}
C {iopin.sym} -300 210 0 0 {name=p8 lab=ibp}
C {iopin.sym} -300 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 270 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mbn L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ibn diode, 5 uA; tail reference} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=Mtail L=2 W=14.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {3.6x ibn: 18 uA tail, so the sinks slew the loop's largest step} 490 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M1 L=1 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=mp}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {offset shaped by the first integrator; small for speed} 910 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M2 L=1 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {offset shaped by the first integrator; small for speed} 1330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=Mbp L=3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {ibp diode, 5 uA; dense so ibp sits below the mirror node} 1750 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Mshp L=3 W=1.32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=mp}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {shunt, 0.66x ibp: k = 2/6 of the input branch} 2170 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Mshn L=3 W=1.32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 250 0 1 {name=l27 sig_type=std_logic lab=mn}
C {lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {shunt, 0.66x ibp: k = 2/6 of the input branch} 70 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=M3p L=1 W=4.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 190 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 220 0 0 {name=l30 sig_type=std_logic lab=mp}
C {lab_pin.sym} 440 250 0 1 {name=l31 sig_type=std_logic lab=mp}
C {lab_pin.sym} 440 220 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {mirror diode, 6 uA; L = 1 for output ro} 490 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=M3n L=1 W=4.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 220 0 0 {name=l34 sig_type=std_logic lab=mn}
C {lab_pin.sym} 860 250 0 1 {name=l35 sig_type=std_logic lab=mn}
C {lab_pin.sym} 860 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {mirror diode, 6 uA; L = 1 for output ro} 910 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=M5p L=1 W=9.9 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 190 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 220 0 0 {name=l38 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1280 250 0 1 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 220 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {B = 2.2: 13.2 uA output} 1330 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 220 0 0 {name=M5n L=1 W=9.9 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 220 0 0 {name=l42 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1700 250 0 1 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 220 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {B = 2.2: 13.2 uA output} 1750 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 220 0 0 {name=Mclp L=0.5 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l45 sig_type=std_logic lab=mp}
C {lab_pin.sym} 2080 220 0 0 {name=l46 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2120 250 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 220 0 1 {name=l48 sig_type=std_logic lab=mp}
T {clamp: holds a starved mirror node within about 0.2 V of rest} 2170 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=Mcln L=0.5 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 sig_type=std_logic lab=mn}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 470 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=mn}
T {clamp: holds a starved mirror node within about 0.2 V of rest} 70 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 440 0 0 {name=M9p L=0.5 W=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 440 0 0 {name=l54 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 440 470 0 1 {name=l55 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 440 440 0 1 {name=l56 sig_type=std_logic lab=vss}
T {sink cascode, lvt and wide for output swing} 490 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 440 0 0 {name=M9n L=0.5 W=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 440 0 0 {name=l58 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 860 470 0 1 {name=l59 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 860 440 0 1 {name=l60 sig_type=std_logic lab=vss}
T {sink cascode, lvt and wide for output swing} 910 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=M7p L=1 W=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l61 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1240 440 0 0 {name=l62 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1280 470 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 440 0 1 {name=l64 sig_type=std_logic lab=vss}
T {sink, 13.2 uA; Vdsat 0.15 V for output swing} 1330 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=M7n L=1 W=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 410 0 1 {name=l65 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1660 440 0 0 {name=l66 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1700 470 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 440 0 1 {name=l68 sig_type=std_logic lab=vss}
T {sink, 13.2 uA; Vdsat 0.15 V for output swing} 1750 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 440 0 0 {name=Mrp L=1 W=1.2375 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 440 0 0 {name=l70 sig_type=std_logic lab=mp}
C {lab_pin.sym} 2120 470 0 1 {name=l71 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 2120 440 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {one finger of M5 from each mirror: the output CM current / 4} 2170 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=Mrn L=1 W=1.2375 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l74 sig_type=std_logic lab=mn}
C {lab_pin.sym} 20 690 0 1 {name=l75 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 20 660 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {one finger of M5 from each mirror: the output CM current / 4} 70 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 660 0 0 {name=Mr9 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l77 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 400 660 0 0 {name=l78 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 440 690 0 1 {name=l79 sig_type=std_logic lab=sinkr}
C {lab_pin.sym} 440 660 0 1 {name=l80 sig_type=std_logic lab=vss}
T {replica cascode, one finger of M9} 490 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=Mr7 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l81 sig_type=std_logic lab=sinkr}
C {lab_pin.sym} 820 660 0 0 {name=l82 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 860 690 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 660 0 1 {name=l84 sig_type=std_logic lab=vss}
T {replica sink, one finger of M7: vbref} 910 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 660 0 0 {name=Mcs L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 660 0 0 {name=l86 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1280 690 0 1 {name=l87 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1280 660 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {1.7 uA for the cascode bias} 1330 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=Mcd L=3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l89 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1660 660 0 0 {name=l90 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1700 690 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 660 0 1 {name=l92 sig_type=std_logic lab=vss}
T {long diode: vcasn a Vdsat above the cascode Vgs} 1750 650 0 0 0.2 0.2 {}
