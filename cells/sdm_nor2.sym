v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname W_N=@W_N W_P=@W_P"
template="name=x1 W_N=0.42 W_P=0.84"
}
V {}
S {}
E {}
L 4 -40 -10 -15 -10 {}
L 4 -40 10 -15 10 {}
L 4 -25 -20 -5 -20 {}
L 4 -25 20 -5 20 {}
A 4 -50 0 32 321.3 77.4 {}
A 4 -5 24 44 33 57 {}
A 4 -5 -24 44 270 57 {}
A 4 24 0 5 0 360 {}
L 4 29 0 40 0 {}
L 4 0 -50 0 -20 {}
L 4 0 20 0 50 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=a dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=b dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@name} 10 -42 0 0 0.2 0.2 {}
T {a} -35 -22 0 0 0.15 0.15 {}
T {b} -35 -2 0 0 0.15 0.15 {}
