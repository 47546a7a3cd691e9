* first integrator whose sampling capacitors have no switch to the input
.subckt sdm_int1 inp inn x2p x2n outp outn vcm ph1 ph2 vss
X1 tsp bsp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 tsn bsn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 sumn outp sky130_fd_pr__cap_mim_m3_1 l=10 w=20
X4 sump outn sky130_fd_pr__cap_mim_m3_1 l=10 w=20
X7 tgp bgp sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 tgn bgn sky130_fd_pr__cap_mim_m3_1 l=2 w=2
XM1 sumn ph2 tsp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XM4 sump ph2 tsn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XM6 sumn ph2 tgp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XM7 bgp ph1 x2n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XM8 sump ph2 tgn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
XM9 bgn ph1 x2p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
.ends sdm_int1
