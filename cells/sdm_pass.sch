v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=============================================================================
sdm_pass.sch          logic transmission gate of the clock generator
=============================================================================} -260 -400 0 0 0.3 0.3 {}
T {minimum devices: each one only moves a latch node} 120 -170 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} 200 0 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=enb}
C {ipin.sym} -200 80 0 0 {name=p4 lab=en}
C {iopin.sym} -200 -240 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 240 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 3 0 {name=Mp L=0.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 1 0 {name=Mn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -40 0 0 {name=l1 lab=enb}
C {lab_pin.sym} 0 40 0 0 {name=l2 lab=en}
N -200 -240 0 -240 {lab=vdd}
N 0 -240 0 -120 {lab=vdd}
N -200 240 0 240 {lab=vss}
N 0 240 0 120 {lab=vss}
N 0 -80 0 -40 {lab=enb}
N 0 80 0 40 {lab=en}
N -200 0 -100 0 {lab=in}
N -30 -120 -100 -120 {lab=in}
N -100 -120 -100 0 {lab=in}
N -100 0 -100 120 {lab=in}
N -100 120 -30 120 {lab=in}
N 30 -120 100 -120 {lab=out}
N 100 -120 100 0 {lab=out}
N 100 0 100 120 {lab=out}
N 100 120 30 120 {lab=out}
N 100 0 200 0 {lab=out}
