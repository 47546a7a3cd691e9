* first integrator, flat as extracted: Cs 10 x 10, Ci two 14.14 x 10 units,
* Cg 2 x 2, CMFB sense capacitor 5 x 5
.subckt sdm_int1 inp inn x2p x2n outp outn vcm ph1 ph2 ph1d ph2d vdd vss
X1 tsp bsp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 tsn bsn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 sumn outp sky130_fd_pr__cap_mim_m3_1 l=10 w=14.14
X4 sumn outp sky130_fd_pr__cap_mim_m3_1 l=10 w=14.14
X5 outn sump sky130_fd_pr__cap_mim_m3_1 l=10 w=14.14
X6 sump outn sky130_fd_pr__cap_mim_m3_1 l=10 w=14.14
X7 tgp bgp sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 bgn tgn sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X9 outp cmfb sky130_fd_pr__cap_mim_m3_1 l=5 w=5
XM1 sumn ph2 tsp vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=6 l=0.15
XM2 tsp ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=6 l=0.15
XM3 inp ph1d bsp vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=6 l=0.15
XM4 tsn ph2 sump vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=6 l=0.15
XM5 bsn ph1d inn vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=6 l=0.15
XM6 sumn ph2 tgp vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=6 l=0.15
XM7 bgp ph1d x2n vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=6 l=0.15
XM8 sump ph2 tgn vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=6 l=0.15
XM9 x2p ph1d bgn vss sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=12 l=0.35
XM10 outp ph2 sumn vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=6 l=0.15
Cw0 sumn vss 1e-15
.ends sdm_int1
