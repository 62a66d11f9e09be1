v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chain_element} -60 -300 0 0 0.5 0.5 {}
T {The starving device sits at the rail, so its gate sees no source swing
and the leading edge of all 16 write lines does not kick vbp.} -60 -250 0 0 0.2 0.2 {}
T {starving 2/3 LVT in two fingers, 6 um2,
LVT keeps vbp up at ss_m40} -280 -175 0 0 0.15 0.15 {}
T {minimum, small charge
shared from x} -200 -75 0 0 0.15 0.15 {}
T {its gate is most of
the starved node} 140 155 0 0 0.15 0.15 {}
N -60 -120 -20 -120 {lab=vbp}
N 20 -90 20 -70 {lab=x}
N 20 -10 20 30 {lab=s}
N -20 -40 -20 60 {lab=a}
N -60 10 -20 10 {lab=a}
N 20 10 140 10 {lab=s}
N 140 -40 140 60 {lab=s}
N 180 -10 180 30 {lab=y}
N 180 10 240 10 {lab=y}
N 20 -180 240 -180 {lab=vdd}
N 20 -180 20 -150 {lab=vdd}
N 20 -120 50 -120 {lab=vdd}
N 50 -180 50 -120 {lab=vdd}
N 20 -40 50 -40 {lab=vdd}
N 50 -120 50 -40 {lab=vdd}
N 180 -180 180 -70 {lab=vdd}
N 180 -40 210 -40 {lab=vdd}
N 210 -180 210 -40 {lab=vdd}
N 20 140 240 140 {lab=vss}
N 20 90 20 140 {lab=vss}
N 20 60 50 60 {lab=vss}
N 50 60 50 140 {lab=vss}
N 180 90 180 140 {lab=vss}
N 180 60 210 60 {lab=vss}
N 210 60 210 140 {lab=vss}
C {ipin.sym} -60 10 0 0 {name=p1 lab=a}
C {opin.sym} 240 10 0 0 {name=p2 lab=y}
C {ipin.sym} -60 -120 0 0 {name=p3 lab=vbp}
C {iopin.sym} 240 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} 240 140 0 0 {name=p5 lab=vss}
C {lab_wire.sym} 20 -80 0 1 {name=l1 sig_type=std_logic lab=x}
C {lab_wire.sym} 80 10 0 0 {name=l2 sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MPS L=3 W=2 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MPI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNI L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -40 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 60 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
