v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lead_element} -60 -300 0 0 0.5 0.5 {}
T {Every device is four times as wide as in a chain element, and four write-switch
gates load the output, so the edge of each lead element matches that of a write line
and every counted element is driven by an element's edge.} -60 -260 0 0 0.2 0.2 {}
T {write-switch gates, one per scale unit
Source and drain sit on vc, as in the cells, so the
gate charge switches near the same voltage.} 260 -140 0 0 0.15 0.15 {}
N -60 -120 -20 -120 {lab=vbp}
N 20 -90 20 -70 {lab=x}
N 20 -10 20 30 {lab=s}
N -20 -40 -20 60 {lab=a}
N -60 10 -20 10 {lab=a}
N 20 10 140 10 {lab=s}
N 140 -40 140 60 {lab=s}
N 180 -10 180 30 {lab=y}
N 180 10 240 10 {lab=y}
N 240 10 280 10 {lab=y}
N 320 -20 320 -50 {lab=vc}
N 320 -50 400 -50 {lab=vc}
N 400 -50 400 70 {lab=vc}
N 320 40 320 70 {lab=vc}
N 320 70 400 70 {lab=vc}
N 400 10 440 10 {lab=vc}
N 320 10 340 10 {lab=vss}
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
C {iopin.sym} 440 10 0 0 {name=p5 lab=vc}
C {iopin.sym} 240 140 0 0 {name=p6 lab=vss}
C {lab_wire.sym} 20 -80 0 1 {name=l1 sig_type=std_logic lab=x}
C {lab_wire.sym} 80 10 0 0 {name=l2 sig_type=std_logic lab=s}
C {lab_pin.sym} 340 10 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MPS L=3 W=8 nf=8 mult=1 ad=1.16 pd=10.32 as=1.45 ps=12.9 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=MPI L=0.15 W=1.68 nf=4 mult=1 ad=0.2436 pd=2.84 as=0.3654 ps=4.26 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNI L=0.15 W=6 nf=4 mult=1 ad=0.87 pd=7.16 as=1.305 ps=10.74 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 -40 0 0 {name=MP2 L=0.15 W=12 nf=4 mult=1 ad=1.74 pd=13.16 as=2.61 ps=19.74 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 60 0 0 {name=MN2 L=0.15 W=8 nf=4 mult=1 ad=1.16 pd=9.16 as=1.74 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 10 0 0 {name=MNW L=0.15 W=28 nf=4 mult=1 ad=4.06 pd=29.16 as=6.09 ps=43.74 nrd=0.01036 nrs=0.01036 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
