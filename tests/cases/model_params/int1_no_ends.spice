* first integrator cut off before its .ends
.subckt sdm_int1 inp inn x2p x2n outp outn vcm ph1 ph2 vss
X1 tsp bsp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 sumn outp sky130_fd_pr__cap_mim_m3_1 l=10 w=20
