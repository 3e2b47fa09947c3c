v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 90 40 90 {}
L 4 -40 -50 -40 90 {}
L 4 40 -50 40 90 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vdd dir=inout}
T {vdd} -36 -46 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vss dir=inout}
T {vss} -36 -26 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
T {a} -36 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=in}
T {b} -36 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=c dir=in}
T {c} -36 34 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=ck dir=in}
T {ck} -36 54 0 0 0.15 0.15 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=n1 dir=out}
T {n1} -36 74 0 0 0.15 0.15 {}
T {@symname} -30 95 0 0 0.2 0.2 {}
T {@name} -30 -70 0 0 0.2 0.2 {}
