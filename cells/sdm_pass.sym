v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -15 -20 15 {}
L 4 20 -15 20 15 {}
L 4 -20 -15 20 15 {}
L 4 -20 15 20 -15 {}
L 4 -10 -15 10 -15 {}
L 4 -10 15 10 15 {}
A 4 0 -19 4 0 360 {}
L 4 0 -50 0 -23 {}
L 4 0 15 0 50 {}
L 4 30 -50 30 -40 {}
L 4 30 40 30 50 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=enb dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=en dir=in}
B 5 27.5 -52.5 32.5 -47.5 {name=vdd dir=inout}
B 5 27.5 47.5 32.5 52.5 {name=vss dir=inout}
T {@name} -40 -30 0 0 0.2 0.2 {}
