v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 30 {lab=y}
N 20 0 80 0 {lab=y}
N -20 -60 -20 60 {lab=a}
N -60 0 -20 0 {lab=a}
N 20 -90 20 -120 {lab=vdd}
N 20 -60 50 -60 {lab=vdd}
N 50 -120 50 -60 {lab=vdd}
N 20 -120 50 -120 {lab=vdd}
N 20 90 20 120 {lab=vss}
N 20 60 50 60 {lab=vss}
N 50 60 50 120 {lab=vss}
N 20 120 50 120 {lab=vss}
C {ipin.sym} -60 0 0 0 {name=p1 lab=a}
C {opin.sym} 80 0 0 0 {name=p2 lab=y}
C {iopin.sym} 20 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} 20 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
