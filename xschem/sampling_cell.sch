v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampling_cell} -200 -320 0 0 0.5 0.5 {}
T {The side gives 50 fF at tt and 58 fF at the high capacitor corner.
The write switch stays at 7 um although 3 um would meet R_w C_i,
because the kit's nfet_01v8 bin from 7 um leaks 4 to 16 times less
than 3 to 6 um when off at ff_105.
The read switch gives 9.8 kohm at ss_m40 and vc 0.6 V, so its pole
sits 14x above the 28 MHz read loop crossover, taking 150 fF on rbus.} -200 -260 0 0 0.2 0.2 {}
T {50 fF} 20 -120 0 0 0.15 0.15 {}
T {R_w C_i 29 ps at ss_m40,
low-leakage bin} -160 80 0 0 0.15 0.15 {}
T {smallest with pole
10x read crossover} 160 80 0 0 0.15 0.15 {}
N 0 -180 0 -150 {lab=top}
N 0 -90 0 -40 {lab=bottom}
N -120 -40 120 -40 {lab=bottom}
N -120 -40 -120 0 {lab=bottom}
N 120 -40 120 0 {lab=bottom}
N 0 -40 0 -20 {lab=bottom}
N -120 60 -120 100 {lab=vc}
N 120 60 120 100 {lab=rbus}
N -160 30 -200 30 {lab=wr}
N 80 30 60 30 {lab=rd}
N -120 30 -100 30 {lab=vss}
N -100 30 -100 140 {lab=vss}
N 120 30 140 30 {lab=vss}
N 140 30 140 140 {lab=vss}
N -100 140 140 140 {lab=vss}
C {iopin.sym} 0 -180 3 0 {name=p1 lab=top}
C {iopin.sym} 0 -20 1 0 {name=p2 lab=bottom}
C {ipin.sym} -200 30 0 0 {name=p3 lab=wr}
C {ipin.sym} 60 30 0 0 {name=p4 lab=rd}
C {iopin.sym} -120 100 1 0 {name=p5 lab=vc}
C {iopin.sym} 120 100 1 0 {name=p6 lab=rbus}
C {iopin.sym} 140 140 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -120 0 0 {name=C model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -140 30 0 0 {name=MW L=0.15 W=7 nf=1 mult=1 ad=2.03 pd=14.58 as=2.03 ps=14.58 nrd=0.04143 nrs=0.04143 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 30 0 0 {name=MR L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
