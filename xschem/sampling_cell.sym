v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 40 -30 60 -30 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 -20 60 -20 80 {}
L 4 0 60 0 120 {}
L 4 20 60 20 160 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=top dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=bottom dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=wr dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=rd dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=rd_n dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=vc dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=rbus dir=inout}
B 5 17.5 157.5 22.5 162.5 {name=vss dir=inout}
T {@name} -35 -55 0 0 0.2 0.2 {}
T {top} 3 -57 0 0 0.12 0.12 {}
T {bottom} 37 -42 0 1 0.12 0.12 {}
T {wr} -37 -27 0 0 0.12 0.12 {}
T {rd} -37 13 0 0 0.12 0.12 {}
T {rd_n} -37 33 0 0 0.12 0.12 {}
T {vc} -25 45 0 0 0.12 0.12 {}
T {rbus} -5 30 0 0 0.12 0.12 {}
T {vss} 16 45 0 0 0.12 0.12 {}
