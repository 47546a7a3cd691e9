v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
sdm_inv.sch          inverter of the clock generator
=============================================================================} -260 -300 0 0 0.3 0.3 {}
T {W_P, L_P from the instance; L_P 0.2 um by default
because a 0.15 um pfet_01v8 leaks about 50 nA/um} 140 -90 0 0 0.2 0.2 {}
T {W_N, L_N from the instance} 140 50 0 0 0.2 0.2 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=a}
C {opin.sym} 220 0 0 0 {name=p2 lab=y}
C {iopin.sym} -120 -140 0 1 {name=p3 lab=vdd}
C {iopin.sym} -120 140 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=Mp L=L_P W=W_P nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Mn L=L_N W=W_N nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -120 -140 20 -140 {lab=vdd}
N 20 -140 110 -140 {lab=vdd}
N 20 -140 20 -90 {lab=vdd}
N 110 -140 110 -60 {lab=vdd}
N 20 -60 110 -60 {lab=vdd}
N -120 0 -20 0 {lab=a}
N -20 -60 -20 0 {lab=a}
N -20 0 -20 60 {lab=a}
N 20 -30 20 0 {lab=y}
N 20 0 20 30 {lab=y}
N 20 0 220 0 {lab=y}
N -120 140 20 140 {lab=vss}
N 20 140 110 140 {lab=vss}
N 20 90 20 140 {lab=vss}
N 110 60 110 140 {lab=vss}
N 20 60 110 60 {lab=vss}
