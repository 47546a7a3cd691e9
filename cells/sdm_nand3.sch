v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
sdm_nand3.sch          three-input NAND of the clock generator
=============================================================================} -260 -380 0 0 0.3 0.3 {}
T {W_P from the instance; PMOS 0.2 um long
because a 0.15 um pfet_01v8 leaks about 50 nA/um} 620 -150 0 0 0.2 0.2 {}
T {W_N from the instance} 140 100 0 0 0.2 0.2 {}
C {ipin.sym} -240 -40 0 0 {name=p1 lab=a}
C {ipin.sym} -240 120 0 0 {name=p2 lab=b}
C {ipin.sym} -240 210 0 0 {name=p3 lab=c}
C {opin.sym} 700 -60 0 0 {name=p4 lab=y}
C {iopin.sym} -240 -200 0 1 {name=p5 lab=vdd}
C {iopin.sym} -240 290 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=Mp1 L=0.2 W=W_P nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -120 0 0 {name=Mp2 L=0.2 W=W_P nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -120 0 0 {name=Mp3 L=0.2 W=W_P nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 30 0 0 {name=Mn1 L=0.15 W=W_N nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=Mn2 L=0.15 W=W_N nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 210 0 0 {name=Mn3 L=0.15 W=W_N nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -120 0 0 {name=l1 lab=b}
C {lab_pin.sym} 400 -120 0 0 {name=l2 lab=c}
N -240 -200 20 -200 {lab=vdd}
N 20 -200 110 -200 {lab=vdd}
N 110 -200 260 -200 {lab=vdd}
N 260 -200 350 -200 {lab=vdd}
N 350 -200 500 -200 {lab=vdd}
N 500 -200 590 -200 {lab=vdd}
N 20 -200 20 -150 {lab=vdd}
N 260 -200 260 -150 {lab=vdd}
N 500 -200 500 -150 {lab=vdd}
N 20 -120 110 -120 {lab=vdd}
N 110 -120 110 -200 {lab=vdd}
N 260 -120 350 -120 {lab=vdd}
N 350 -120 350 -200 {lab=vdd}
N 500 -120 590 -120 {lab=vdd}
N 590 -120 590 -200 {lab=vdd}
N 160 -120 220 -120 {lab=b}
N 400 -120 460 -120 {lab=c}
N 20 -90 20 -60 {lab=y}
N 260 -90 260 -60 {lab=y}
N 500 -90 500 -60 {lab=y}
N 20 -60 260 -60 {lab=y}
N 260 -60 500 -60 {lab=y}
N 500 -60 700 -60 {lab=y}
N 20 -60 20 0 {lab=y}
N -240 -40 -20 -40 {lab=a}
N -20 -120 -20 -40 {lab=a}
N -20 -40 -20 30 {lab=a}
N 20 60 20 90 {lab=s1}
N 20 150 20 180 {lab=s2}
N -240 120 -20 120 {lab=b}
N -240 210 -20 210 {lab=c}
N 20 240 20 290 {lab=vss}
N -240 290 20 290 {lab=vss}
N 20 290 110 290 {lab=vss}
N 20 30 110 30 {lab=vss}
N 110 30 110 120 {lab=vss}
N 20 120 110 120 {lab=vss}
N 110 120 110 210 {lab=vss}
N 20 210 110 210 {lab=vss}
N 110 210 110 290 {lab=vss}
