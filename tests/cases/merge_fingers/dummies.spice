* dummies beside one real device and one real capacitor
.subckt cell a b vss vdd
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=2 w=2 l=1
X1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=3 as=0.4 ps=2 w=2 l=1
X2 vss vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X3 a b sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X4 a vss b vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.4 ps=2 w=2 l=1
.ends
