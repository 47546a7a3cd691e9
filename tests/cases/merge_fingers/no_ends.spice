* a subcircuit cut off before its end
.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=2 w=2 l=1
