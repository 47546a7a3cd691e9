* first integrator with a capacitor whose width is an expression
.subckt sdm_int1 inp inn x2p x2n outp outn vcm ph1 ph2 vss
X1 tsp bsp sky130_fd_pr__cap_mim_m3_1 l=10 w={cs_width}
X3 sumn outp sky130_fd_pr__cap_mim_m3_1 l=10 w=20
.ends sdm_int1
