v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -50 20 50 {lab=a}
N -60 0 20 0 {lab=a}
N 20 -110 20 -140 {lab=b}
N 20 -140 120 -140 {lab=b}
N 120 -140 120 140 {lab=b}
N 20 140 120 140 {lab=b}
N 20 110 20 140 {lab=b}
N 120 0 160 0 {lab=b}
N -60 80 -20 80 {lab=on}
N -60 -80 -20 -80 {lab=off}
N 20 -80 60 -80 {lab=vdd}
N 20 80 60 80 {lab=vss}
C {iopin.sym} -60 0 2 0 {name=p1 lab=a}
C {iopin.sym} 160 0 0 0 {name=p2 lab=b}
C {ipin.sym} -60 80 0 0 {name=p3 lab=on}
C {ipin.sym} -60 -80 0 0 {name=p4 lab=off}
C {iopin.sym} 60 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} 60 80 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP L=0.15 W=0.55 nf=1 mult=1 ad=0.1595 pd=1.68 as=0.1595 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
