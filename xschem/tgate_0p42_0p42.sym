v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -25 0 {}
L 4 -25 -15 -25 15 {}
L 4 -25 -15 -20 -15 {}
L 4 -25 15 -20 15 {}
L 4 25 0 40 0 {}
L 4 25 -15 25 15 {}
L 4 20 -15 25 -15 {}
L 4 20 15 25 15 {}
L 4 -20 -25 -20 -5 {}
L 4 -20 -25 20 -15 {}
L 4 -20 -5 20 -15 {}
L 4 20 5 20 25 {}
L 4 20 5 -20 15 {}
L 4 20 25 -20 15 {}
L 4 -10 -40 -10 -22.5 {}
L 4 -10 27.5 -10 40 {}
L 4 30 -40 30 -30 {}
L 4 30 30 30 40 {}
A 4 -10 22.5 5 0 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -12.5 -42.5 -7.5 -37.5 {name=on dir=in}
B 5 -12.5 37.5 -7.5 42.5 {name=off dir=in}
B 5 27.5 -42.5 32.5 -37.5 {name=vdd dir=inout}
B 5 27.5 37.5 32.5 42.5 {name=vss dir=inout}
T {@name} 35 -35 0 0 0.2 0.2 {}
T {0.42/0.42} 35 20 0 0 0.15 0.15 {}
