v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
A 4 20 0 5 180 360 {}
L 4 25 0 40 0 {}
L 4 0 -40 0 -12 {}
L 4 0 12 0 40 {}
T {a} -35 -15 0 0 0.2 0.2 {}
T {y} 28 -15 0 0 0.2 0.2 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} -30 -60 0 0 0.2 0.2 {}
T {@symname} -30 45 0 0 0.2 0.2 {}
