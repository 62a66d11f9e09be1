v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 140 -170 140 -140 {lab=vdd}
N 140 -170 200 -170 {lab=vdd}
N 140 -110 170 -110 {lab=vdd}
N 170 -20 170 -170 {lab=vdd}
N 140 -20 170 -20 {lab=vdd}
N 140 -80 140 -50 {lab=mid}
N 140 10 140 50 {lab=y}
N 20 30 140 30 {lab=y}
N 20 30 20 50 {lab=y}
N 140 30 200 30 {lab=y}
N 20 110 20 140 {lab=vss}
N 140 110 140 140 {lab=vss}
N 20 140 200 140 {lab=vss}
N 20 80 50 80 {lab=vss}
N 50 80 50 140 {lab=vss}
N 140 80 170 80 {lab=vss}
N 170 80 170 140 {lab=vss}
N -60 -20 100 -20 {lab=a}
N -20 -20 -20 80 {lab=a}
N -60 -110 100 -110 {lab=b}
N 80 -110 80 80 {lab=b}
N 80 80 100 80 {lab=b}
C {ipin.sym} -60 -20 0 0 {name=p1 lab=a}
C {ipin.sym} -60 -110 0 0 {name=p2 lab=b}
C {opin.sym} 200 30 0 0 {name=p3 lab=y}
C {iopin.sym} 200 -170 0 0 {name=p4 lab=vdd}
C {iopin.sym} 200 140 0 0 {name=p5 lab=vss}
C {lab_wire.sym} 140 -65 0 0 {name=p6 sig_type=std_logic lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} 120 -110 0 0 {name=MPB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 -20 0 0 {name=MPA L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 80 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
