v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W_N=@W_N W_P=@W_P L_N=@L_N L_P=@L_P"
template="name=x1 W_N=0.42 W_P=0.84 L_N=0.15 L_P=0.2"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 30 0 40 0 {}
L 4 0 -50 0 -10 {}
L 4 0 10 0 50 {}
A 4 25 0 5 180 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@name} 8 -30 0 0 0.2 0.2 {}
