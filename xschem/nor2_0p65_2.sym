v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 -16 -10 {}
L 4 -40 10 -16 10 {}
L 4 -20 -20 0 -20 {}
L 4 -20 20 0 20 {}
L 4 0 -20 20 0 {}
L 4 0 20 20 0 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
A 4 -48 0 32 321.3 77.4 {}
A 4 25 0 5 180 360 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=a dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=b dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} 5 -35 0 0 0.2 0.2 {}
T {a} -36 -22 0 0 0.12 0.12 {}
T {b} -36 -2 0 0 0.12 0.12 {}
T {0.65/2} 5 25 0 0 0.15 0.15 {}
