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
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=invert dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@name} 5 -75 0 0 0.2 0.2 {}
T {polarity} -35 -5 0 0 0.15 0.15 {}
T {a} -37 -30 0 0 0.12 0.12 {}
T {invert} -37 10 0 0 0.12 0.12 {}
T {y} 37 -30 0 1 0.12 0.12 {}
