* first integrator with a switch whose subcircuit is in no netlist
.subckt sdm_int1 inp inn x2p x2n outp outn vcm ph1 ph2 vss
X1 tsp bsp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 sumn outp sky130_fd_pr__cap_mim_m3_1 l=10 w=20
xs1 tsp sumn ph2 vss missing_switch
.ends sdm_int1
