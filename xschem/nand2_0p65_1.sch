v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -140 180 -140 {lab=vdd}
N 20 -140 20 -110 {lab=vdd}
N 140 -140 140 -110 {lab=vdd}
N 20 -80 50 -80 {lab=vdd}
N 50 -80 50 -140 {lab=vdd}
N 140 -80 170 -80 {lab=vdd}
N 170 -80 170 -140 {lab=vdd}
N 20 -50 20 -30 {lab=y}
N 20 -30 140 -30 {lab=y}
N 140 -50 140 -10 {lab=y}
N 140 -30 200 -30 {lab=y}
N 140 50 140 80 {lab=mid}
N 140 140 140 170 {lab=vss}
N 140 170 180 170 {lab=vss}
N 140 20 170 20 {lab=vss}
N 170 20 170 170 {lab=vss}
N 140 110 170 110 {lab=vss}
N -20 -80 -20 20 {lab=a}
N -20 20 100 20 {lab=a}
N -60 -30 -20 -30 {lab=a}
N -60 110 100 110 {lab=b}
N 80 110 80 -80 {lab=b}
N 80 -80 100 -80 {lab=b}
C {ipin.sym} -60 -30 0 0 {name=p1 lab=a}
C {ipin.sym} -60 110 0 0 {name=p2 lab=b}
C {opin.sym} 200 -30 0 0 {name=p3 lab=y}
C {iopin.sym} 180 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} 180 170 0 0 {name=p5 lab=vss}
C {lab_wire.sym} 140 65 0 0 {name=p6 sig_type=std_logic lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MPA L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 -80 0 0 {name=MPB L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 20 0 0 {name=MNA L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 110 0 0 {name=MNB L=0.15 W=0.65 nf=1 mult=1 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
