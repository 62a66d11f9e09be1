v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -100 20 -40 {}
L 4 20 40 20 100 {}
L 4 -20 -15 -20 15 {}
L 4 -20 -15 10 0 {}
L 4 -20 15 10 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=vbp dir=in}
B 5 17.5 -102.5 22.5 -97.5 {name=vdd dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
T {@name} 44 -32 0 0 0.2 0.2 {}
T {a} -37 -12 0 0 0.12 0.12 {}
T {y} 37 -12 0 1 0.12 0.12 {}
T {vbp} -18 -37 0 0 0.12 0.12 {}
T {vdd} 22 -37 0 0 0.12 0.12 {}
T {vss} 22 27 0 0 0.12 0.12 {}
