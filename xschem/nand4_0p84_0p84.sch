v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -140 440 -140 {lab=vdd}
N 20 -140 20 -110 {lab=vdd}
N 140 -140 140 -110 {lab=vdd}
N 260 -140 260 -110 {lab=vdd}
N 380 -140 380 -110 {lab=vdd}
N 20 -80 50 -80 {lab=vdd}
N 50 -80 50 -140 {lab=vdd}
N 140 -80 170 -80 {lab=vdd}
N 170 -80 170 -140 {lab=vdd}
N 260 -80 290 -80 {lab=vdd}
N 290 -80 290 -140 {lab=vdd}
N 380 -80 410 -80 {lab=vdd}
N 410 -80 410 -140 {lab=vdd}
N 20 -50 20 -30 {lab=y}
N 20 -30 380 -30 {lab=y}
N 140 -50 140 -30 {lab=y}
N 260 -50 260 -30 {lab=y}
N 380 -50 380 -10 {lab=y}
N 380 -30 440 -30 {lab=y}
N 380 50 380 80 {lab=n1}
N 380 140 380 170 {lab=n2}
N 380 230 380 260 {lab=n3}
N 380 320 380 350 {lab=vss}
N 380 350 440 350 {lab=vss}
N 380 20 410 20 {lab=vss}
N 410 20 410 350 {lab=vss}
N 380 110 410 110 {lab=vss}
N 380 200 410 200 {lab=vss}
N 380 290 410 290 {lab=vss}
N -20 -80 -20 20 {lab=a}
N -20 20 340 20 {lab=a}
N -60 -30 -20 -30 {lab=a}
N -60 110 340 110 {lab=b}
N 80 110 80 -80 {lab=b}
N 80 -80 100 -80 {lab=b}
N -60 200 340 200 {lab=c}
N 200 200 200 -80 {lab=c}
N 200 -80 220 -80 {lab=c}
N -60 290 340 290 {lab=d}
N 320 290 320 -80 {lab=d}
N 320 -80 340 -80 {lab=d}
C {ipin.sym} -60 -30 0 0 {name=p1 lab=a}
C {ipin.sym} -60 110 0 0 {name=p2 lab=b}
C {ipin.sym} -60 200 0 0 {name=p3 lab=c}
C {ipin.sym} -60 290 0 0 {name=p4 lab=d}
C {opin.sym} 440 -30 0 0 {name=p5 lab=y}
C {iopin.sym} 440 -140 0 0 {name=p6 lab=vdd}
C {iopin.sym} 440 350 0 0 {name=p7 lab=vss}
C {lab_wire.sym} 380 65 0 0 {name=p8 sig_type=std_logic lab=n1}
C {lab_wire.sym} 380 155 0 0 {name=p9 sig_type=std_logic lab=n2}
C {lab_wire.sym} 380 245 0 0 {name=p10 sig_type=std_logic lab=n3}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MPA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 -80 0 0 {name=MPB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -80 0 0 {name=MPC L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 -80 0 0 {name=MPD L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 20 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 110 0 0 {name=MNB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=MNC L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 290 0 0 {name=MND L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
