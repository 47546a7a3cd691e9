v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
sdm_nor2.sch          two-input NOR of the clock generator
=============================================================================} -260 -420 0 0 0.3 0.3 {}
T {W_P from the instance; PMOS 0.2 um long
because a 0.15 um pfet_01v8 leaks about 50 nA/um} 140 -150 0 0 0.2 0.2 {}
T {W_N from the instance} 340 90 0 0 0.2 0.2 {}
C {ipin.sym} -240 -160 0 0 {name=p1 lab=a}
C {ipin.sym} -240 -70 0 0 {name=p2 lab=b}
C {opin.sym} 460 0 0 0 {name=p3 lab=y}
C {iopin.sym} -240 -240 0 1 {name=p4 lab=vdd}
C {iopin.sym} -240 160 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=Mp1 L=0.2 W=W_P nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -70 0 0 {name=Mp2 L=0.2 W=W_P nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Mn1 L=0.15 W=W_N nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 60 0 0 {name=Mn2 L=0.15 W=W_N nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 60 0 0 {name=l1 lab=b}
N -240 -240 20 -240 {lab=vdd}
N 20 -240 110 -240 {lab=vdd}
N 20 -240 20 -190 {lab=vdd}
N 20 -160 110 -160 {lab=vdd}
N 110 -160 110 -240 {lab=vdd}
N 20 -70 110 -70 {lab=vdd}
N 110 -70 110 -160 {lab=vdd}
N 20 -130 20 -100 {lab=s}
N -240 -160 -80 -160 {lab=a}
N -80 -160 -20 -160 {lab=a}
N -80 -160 -80 60 {lab=a}
N -80 60 -20 60 {lab=a}
N -240 -70 -20 -70 {lab=b}
N 140 60 200 60 {lab=b}
N 20 -40 20 0 {lab=y}
N 20 0 240 0 {lab=y}
N 240 0 460 0 {lab=y}
N 20 0 20 30 {lab=y}
N 240 0 240 30 {lab=y}
N -240 160 20 160 {lab=vss}
N 20 160 110 160 {lab=vss}
N 110 160 240 160 {lab=vss}
N 240 160 330 160 {lab=vss}
N 20 90 20 160 {lab=vss}
N 240 90 240 160 {lab=vss}
N 20 60 110 60 {lab=vss}
N 110 60 110 160 {lab=vss}
N 240 60 330 60 {lab=vss}
N 330 60 330 160 {lab=vss}
