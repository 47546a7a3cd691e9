* three fingers of one device, the middle one turned round, and a device
* that differs from them in length only
.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=2 w=2 l=1
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.2 ps=1.5 w=2 l=1
X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.5 as=0.7 ps=4
+ w=2 l=1
X3 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=2 w=2 l=2
Cw0 d s 1.5e-16
.ends
