v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 -20 -30 {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
L 4 -40 30 -20 30 {}
L 4 -20 -40 -20 40 {}
L 4 -20 -40 0 -40 {}
L 4 -20 40 0 40 {}
L 4 45 0 50 0 {}
L 4 0 -50 0 -40 {}
L 4 0 40 0 50 {}
A 4 0 0 40 270 180 {}
A 4 40 0 5 180 360 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=a dir=in}
B 5 -42.5 -12.5 -37.5 -7.5 {name=b dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=c dir=in}
B 5 -42.5 27.5 -37.5 32.5 {name=d dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@name} 5 -55 0 0 0.2 0.2 {}
T {a} -36 -42 0 0 0.12 0.12 {}
T {b} -36 -22 0 0 0.12 0.12 {}
T {c} -36 -2 0 0 0.12 0.12 {}
T {d} -36 18 0 0 0.12 0.12 {}
T {0.84/0.84} 5 42 0 0 0.15 0.15 {}
