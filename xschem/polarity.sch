v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {polarity} -300 -340 0 0 0.5 0.5 {}
T {Both branches are built and loaded in every instance, and the static input
invert picks one, so the A_in and A_ref paths hold the same devices. The pass
gate, held on, stands in for the delay of the inverter on the other branch.} -300 -290 0 0 0.2 0.2 {}
T {held on} -40 210 0 0 0.15 0.15 {}
N -300 -100 -140 -100 {lab=a}
N -240 -100 -240 100 {lab=a}
N -240 100 -30 100 {lab=a}
N -30 60 -30 140 {lab=a}
N 30 60 30 140 {lab=positive}
N 30 100 150 100 {lab=positive}
N 150 60 150 140 {lab=positive}
N -60 -100 150 -100 {lab=negative}
N 150 -140 150 -60 {lab=negative}
N 210 -140 210 -60 {lab=y}
N 210 60 210 140 {lab=y}
N 210 -100 300 -100 {lab=y}
N 210 100 300 100 {lab=y}
N 300 -100 300 100 {lab=y}
N 300 0 360 0 {lab=y}
N 180 -20 180 0 {lab=invert}
N 180 0 180 20 {lab=invert}
N 180 -180 180 -200 {lab=pol_b}
N 180 180 180 200 {lab=pol_b}
N 0 20 0 0 {lab=vss}
N 0 180 0 200 {lab=vdd}
N -300 300 -140 300 {lab=invert}
N -60 300 -20 300 {lab=pol_b}
N -100 -140 -100 -180 {lab=vdd}
N -100 -60 -100 -40 {lab=vss}
N -100 260 -100 240 {lab=vdd}
N -100 340 -100 380 {lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=a}
C {ipin.sym} -300 300 0 0 {name=p2 lab=invert}
C {opin.sym} 360 0 0 0 {name=p3 lab=y}
C {iopin.sym} -100 -180 3 0 {name=p4 lab=vdd}
C {iopin.sym} -100 380 1 0 {name=p5 lab=vss}
C {inv_0p84_1p68.sym} -100 -100 0 0 {name=x_neg}
C {inv_0p84_1p68.sym} -100 300 0 0 {name=x_pol}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 1 0 {name=MP_pass L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 3 0 {name=MN_pass L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 pd=1.86 as=0.1856 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -160 1 0 {name=MP_sn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -40 3 0 {name=MN_sn L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 40 1 0 {name=MP_sp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 160 3 0 {name=MN_sp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 60 -100 0 0 {name=l2 sig_type=std_logic lab=negative}
C {lab_wire.sym} 90 100 0 0 {name=l3 sig_type=std_logic lab=positive}
C {lab_pin.sym} 180 0 0 0 {name=l4 sig_type=std_logic lab=invert}
C {lab_pin.sym} 180 -200 3 0 {name=l5 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 180 200 1 0 {name=l6 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} 0 0 3 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 200 1 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 1 {name=l9 sig_type=std_logic lab=pol_b}
C {lab_pin.sym} -100 -40 1 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 240 3 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 60 1 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 140 3 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -140 1 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -60 3 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 60 1 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 140 3 0 {name=l17 sig_type=std_logic lab=vss}
