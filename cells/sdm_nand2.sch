v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
sdm_nand2.sch          two-input NAND of the clock generator
=============================================================================} -260 -380 0 0 0.3 0.3 {}
T {W_P from the instance; PMOS 0.2 um long
because a 0.15 um pfet_01v8 leaks about 50 nA/um} 380 -150 0 0 0.2 0.2 {}
T {W_N from the instance} 140 100 0 0 0.2 0.2 {}
C {ipin.sym} -240 -40 0 0 {name=p1 lab=a}
C {ipin.sym} -240 120 0 0 {name=p2 lab=b}
C {opin.sym} 460 -60 0 0 {name=p3 lab=y}
C {iopin.sym} -240 -200 0 1 {name=p4 lab=vdd}
C {iopin.sym} -240 200 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=Mp1 L=0.2 W=W_P nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -120 0 0 {name=Mp2 L=0.2 W=W_P nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 30 0 0 {name=Mn1 L=0.15 W=W_N nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=Mn2 L=0.15 W=W_N nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -120 0 0 {name=l1 lab=b}
N -240 -200 20 -200 {lab=vdd}
N 20 -200 110 -200 {lab=vdd}
N 110 -200 260 -200 {lab=vdd}
N 260 -200 350 -200 {lab=vdd}
N 20 -200 20 -150 {lab=vdd}
N 260 -200 260 -150 {lab=vdd}
N 20 -120 110 -120 {lab=vdd}
N 110 -120 110 -200 {lab=vdd}
N 260 -120 350 -120 {lab=vdd}
N 350 -120 350 -200 {lab=vdd}
N 160 -120 220 -120 {lab=b}
N 20 -90 20 -60 {lab=y}
N 260 -90 260 -60 {lab=y}
N 20 -60 260 -60 {lab=y}
N 260 -60 460 -60 {lab=y}
N 20 -60 20 0 {lab=y}
N -240 -40 -20 -40 {lab=a}
N -20 -120 -20 -40 {lab=a}
N -20 -40 -20 30 {lab=a}
N 20 60 20 90 {lab=s}
N -240 120 -20 120 {lab=b}
N 20 150 20 200 {lab=vss}
N -240 200 20 200 {lab=vss}
N 20 200 110 200 {lab=vss}
N 20 30 110 30 {lab=vss}
N 110 30 110 120 {lab=vss}
N 20 120 110 120 {lab=vss}
N 110 120 110 200 {lab=vss}
