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
The read switch is a T. MS holds the middle node m on vc while the cell
is idle, so an unselected bottom plate couples onto a quiet node and not
onto rbus. It goes to vc, not vb, because charge dumped into vb reaches
the output. rd_n falls one gate delay before rd rises, so MS is off
before MR1 and MR2 conduct.} -200 -290 0 0 0.2 0.2 {}
T {50 fF} 20 -120 0 0 0.15 0.15 {}
T {R_w C_i 29 ps at ss_m40,
low-leakage bin} -160 80 0 0 0.15 0.15 {}
T {1.3 um each, so the pair is near
the old single 0.65 um switch
and adds no pole to the read loop} -130 180 0 0 0.15 0.15 {}
T {smallest, idle
only} 320 170 0 0 0.15 0.15 {}
N 0 -180 0 -150 {lab=top}
N 0 -90 0 -40 {lab=bottom}
N -120 -40 120 -40 {lab=bottom}
N -120 -40 -120 0 {lab=bottom}
N 120 -40 120 0 {lab=bottom}
N 0 -40 0 -20 {lab=bottom}
N -120 60 -120 100 {lab=vc}
N -160 30 -200 30 {lab=wr}
N 80 30 60 30 {lab=rd}
N -120 30 -100 30 {lab=vss}
N -100 30 -100 140 {lab=vss}
N 120 30 140 30 {lab=vss}
N 120 60 120 100 {lab=m}
N 120 80 300 80 {lab=m}
N 300 80 300 100 {lab=m}
N 80 130 60 130 {lab=rd}
N 120 130 140 130 {lab=vss}
N 120 160 120 200 {lab=rbus}
N 260 130 230 130 {lab=rd_n}
N 300 130 320 130 {lab=vss}
N 300 160 300 200 {lab=vc}
C {iopin.sym} 0 -180 3 0 {name=p1 lab=top}
C {iopin.sym} 0 -20 1 0 {name=p2 lab=bottom}
C {ipin.sym} -200 30 0 0 {name=p3 lab=wr}
C {ipin.sym} 60 30 0 0 {name=p4 lab=rd}
C {ipin.sym} 230 130 0 0 {name=p8 lab=rd_n}
C {iopin.sym} -120 100 1 0 {name=p5 lab=vc}
C {iopin.sym} 120 200 1 0 {name=p6 lab=rbus}
C {iopin.sym} -100 140 1 0 {name=p7 lab=vss}
C {lab_pin.sym} 140 30 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 130 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 130 0 0 {name=l4 sig_type=std_logic lab=rd}
C {lab_pin.sym} 300 200 0 0 {name=l5 sig_type=std_logic lab=vc}
C {lab_wire.sym} 210 80 0 0 {name=l6 sig_type=std_logic lab=m}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -120 0 0 {name=C model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -140 30 0 0 {name=MW L=0.15 W=7 nf=1 mult=1 ad=2.03 pd=14.58 as=2.03 ps=14.58 nrd=0.04143 nrs=0.04143 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 30 0 0 {name=MR1 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 pd=3.18 as=0.377 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 130 0 0 {name=MR2 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 pd=3.18 as=0.377 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 130 0 0 {name=MS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
