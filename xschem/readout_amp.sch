v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {readout_amp} -160 -620 0 0 0.6 0.6 {}
T {take the host bias current
The diode's drain takes ibias and its gate is nbias. A metal link joins
the two, so each keeps its own port. The PMOS bias branch runs at about
40 uA because every output step couples into pbias through the Cgd of M7,
and at 10 uA the line took long enough to recover that the next read
ended 0.7 mV off.} -160 -560 0 0 0.2 0.2 {}
T {build the PMOS LVT input stage
vb drives M2 on the output side, so rbus is the inverting input.} 200 -140 0 0 0.2 0.2 {}
T {compensate with Cc and Rz
Rz of about 2 kohm, well above 1/gm6, puts the zero in the left half plane
near the reset crossover. A larger Rz moves the zero below crossover, where
it leaves a slow pole-zero doublet in the settling.} 540 -200 0 0 0.2 0.2 {}
T {reset through M_rst and cancel its charge
The dummy turns on one inverter after M_rst turns off,
so it takes up the channel charge that M_rst leaves on rbus.} 780 40 0 0 0.2 0.2 {}
T {metal link, ibias to nbias} -60 -160 0 0 0.15 0.15 {}
T {master diode 2/1 at 10 uA,
mirrored by chain and detector} -150 320 0 0 0.15 0.15 {}
T {about 40 uA, so pbias recovers
fast after an output step} 30 320 0 0 0.15 0.15 {}
T {LVT at low density, so the tail
keeps headroom at ss_m40} 110 -440 0 0 0.15 0.15 {}
T {tail about 120 uA, 3x MB2,
for reset speed} 350 -440 0 0 0.15 0.15 {}
T {pair 24/0.5, moderate
inversion for headroom} 160 -270 0 0 0.15 0.15 {}
T {LVT load keeps x low, so the pair
stays saturated at fs_105} 240 320 0 0 0.15 0.15 {}
T {gm about 3.5 mS puts p2
above crossover with 3 pF} 560 320 0 0 0.15 0.15 {}
T {200 uA, 5x MB2, for slew into 3 pF} 950 -440 0 0 0.15 0.15 {}
T {Rz about 2 kohm,
LHP zero near crossover} 500 -70 0 0 0.15 0.15 {}
T {Cc about 0.6 pF,
bottom plate on aout} 500 30 0 0 0.15 0.15 {}
T {LVT 4/0.15, still on
at 0.6 V at ss_m40} 1080 110 0 0 0.15 0.15 {}
T {half of M_rst} 1080 240 0 0 0.15 0.15 {}
T {gate rd_clk with read_mode} -80 610 0 0 0.3 0.3 {}
T {cross-couple the two phases} -80 810 0 0 0.3 0.3 {}
T {drives 16 read-line gates} 210 1150 0 0 0.15 0.15 {}
T {delay each phase before it releases the other
Each delay is two poly RC sections of about 0.6 ns, whose spread over
corners is far smaller than that of gate delays, so the 1 ns gap
at ff_105 costs little reset time at ss_m40.} 880 1270 0 0 0.2 0.2 {}
T {delay R} 70 1380 0 0 0.15 0.15 {}
T {delay C} 160 1380 0 0 0.15 0.15 {}
T {form ptr_clk from rd_clk and not rd_en} -80 1610 0 0 0.3 0.3 {}
T {estimated wire load} -80 1790 0 0 0.3 0.3 {}
N -160 -460 1000 -460 {lab=vdd}
N -160 300 700 300 {lab=vss}
N 80 -460 80 -400 {lab=vdd}
N 80 -370 100 -370 {lab=vdd}
N 100 -370 100 -460 {lab=vdd}
N 320 -460 320 -400 {lab=vdd}
N 320 -370 340 -370 {lab=vdd}
N 340 -370 340 -460 {lab=vdd}
N 920 -460 920 -400 {lab=vdd}
N 920 -370 940 -370 {lab=vdd}
N 940 -370 940 -460 {lab=vdd}
N 40 -370 40 -320 {lab=pbias}
N 40 -320 880 -320 {lab=pbias}
N 80 -340 80 -320 {lab=pbias}
N 80 -320 80 240 {lab=pbias}
N 280 -370 280 -320 {lab=pbias}
N 880 -370 880 -320 {lab=pbias}
N -80 -220 -80 -180 {lab=ibias}
N -80 -120 -80 240 {lab=nbias}
N -80 -60 -160 -60 {lab=nbias}
N -80 270 -60 270 {lab=vss}
N -60 270 -60 300 {lab=vss}
N -120 270 -120 200 {lab=nbias}
N -120 200 -80 200 {lab=nbias}
N -80 200 40 200 {lab=nbias}
N 40 200 40 270 {lab=nbias}
N 80 270 100 270 {lab=vss}
N 100 270 100 300 {lab=vss}
N 320 -340 320 -260 {lab=tail}
N 280 -260 400 -260 {lab=tail}
N 280 -260 280 -230 {lab=tail}
N 400 -260 400 -230 {lab=tail}
N 280 -200 310 -200 {lab=vdd}
N 400 -200 370 -200 {lab=vdd}
N 240 -200 160 -200 {lab=rbus}
N 440 -200 480 -200 {lab=vb}
N 280 -170 280 240 {lab=d1}
N 400 -170 400 240 {lab=x}
N 280 270 260 270 {lab=vss}
N 260 270 260 300 {lab=vss}
N 400 270 420 270 {lab=vss}
N 420 270 420 300 {lab=vss}
N 320 270 360 270 {lab=d1}
N 340 270 340 200 {lab=d1}
N 340 200 280 200 {lab=d1}
N 400 -110 480 -110 {lab=x}
N 480 -110 480 -80 {lab=x}
N 460 -50 440 -50 {lab=vss}
N 480 -20 480 10 {lab=cz}
N 480 70 620 70 {lab=aout}
N 620 270 640 270 {lab=vss}
N 640 270 640 300 {lab=vss}
N 400 100 560 100 {lab=x}
N 560 100 560 270 {lab=x}
N 560 270 580 270 {lab=x}
N 620 240 620 0 {lab=aout}
N 920 -340 920 0 {lab=aout}
N 620 0 1100 0 {lab=aout}
N 1020 110 1020 0 {lab=aout}
N 800 140 980 140 {lab=rst}
N 820 140 820 230 {lab=rst}
N 820 230 840 230 {lab=rst}
N 1020 140 1040 140 {lab=vss}
N 1020 170 1020 200 {lab=rbus}
N 1020 260 1060 260 {lab=rbus}
N 1060 260 1060 185 {lab=rbus}
N 1060 185 1020 185 {lab=rbus}
N 1060 185 1120 185 {lab=rbus}
N 1020 230 1040 230 {lab=vss}
N 920 230 980 230 {lab=rst_late_b}
N -80 700 -40 700 {lab=rd_clk}
N 40 700 80 700 {lab=rd_clk_b}
N 80 700 80 690 {lab=rd_clk_b}
N 80 690 120 690 {lab=rd_clk_b}
N 100 710 120 710 {lab=read_mode}
N 200 700 280 700 {lab=read_b}
N 360 700 420 700 {lab=read}
N -40 660 360 660 {lab=vdd}
N -40 740 360 740 {lab=vss}
N -80 890 -40 890 {lab=rd_en_late}
N -80 910 -40 910 {lab=read}
N 40 900 80 900 {lab=rst_next}
N 160 900 200 900 {lab=rst_i}
N 280 900 340 900 {lab=rst}
N -40 860 280 860 {lab=vdd}
N -40 940 280 940 {lab=vss}
N -80 1090 -40 1090 {lab=rst_late}
N -80 1110 -40 1110 {lab=read_b}
N 40 1100 80 1100 {lab=rd_en_next}
N 160 1100 200 1100 {lab=rd_en_i}
N 280 1100 360 1100 {lab=rd_en}
N -40 1060 280 1060 {lab=vdd}
N -40 1140 280 1140 {lab=vss}
N -80 1300 -40 1300 {lab=rst}
N 40 1300 80 1300 {lab=rst_d1}
N 140 1300 180 1300 {lab=rst_s1}
N 180 1300 260 1300 {lab=rst_s1}
N 340 1300 380 1300 {lab=rst_d2}
N 440 1300 480 1300 {lab=rst_s2}
N 480 1300 560 1300 {lab=rst_s2}
N 640 1300 680 1300 {lab=rst_d3}
N 760 1300 820 1300 {lab=rst_late}
N 0 1340 0 1360 {lab=vss}
N 110 1320 110 1360 {lab=vss}
N 300 1340 300 1360 {lab=vss}
N 410 1320 410 1360 {lab=vss}
N 600 1340 600 1360 {lab=vss}
N 720 1340 720 1360 {lab=vss}
N -40 1260 760 1260 {lab=vdd}
N -40 1360 760 1360 {lab=vss}
N -80 1500 -40 1500 {lab=rd_en}
N 40 1500 80 1500 {lab=rd_en_d1}
N 140 1500 180 1500 {lab=rd_en_s1}
N 180 1500 260 1500 {lab=rd_en_s1}
N 340 1500 380 1500 {lab=rd_en_d2}
N 440 1500 480 1500 {lab=rd_en_s2}
N 480 1500 560 1500 {lab=rd_en_s2}
N 640 1500 680 1500 {lab=rd_en_d3}
N 760 1500 820 1500 {lab=rd_en_late}
N 0 1540 0 1560 {lab=vss}
N 110 1520 110 1560 {lab=vss}
N 300 1540 300 1560 {lab=vss}
N 410 1520 410 1560 {lab=vss}
N 600 1540 600 1560 {lab=vss}
N 720 1540 720 1560 {lab=vss}
N -40 1460 760 1460 {lab=vdd}
N -40 1560 760 1560 {lab=vss}
N -80 1690 -40 1690 {lab=rd_en}
N -80 1710 -40 1710 {lab=rd_clk_b}
N 40 1700 80 1700 {lab=ptr_clk_next}
N 160 1700 200 1700 {lab=ptr_clk_n}
N 280 1700 360 1700 {lab=ptr_clk}
N -40 1660 280 1660 {lab=vdd}
N -40 1740 280 1740 {lab=vss}
N -40 1930 760 1930 {lab=vss}
N 0 1850 0 1870 {lab=aout}
N 80 1850 80 1870 {lab=rbus}
N 160 1850 160 1870 {lab=x}
N 240 1850 240 1870 {lab=tail}
N 320 1850 320 1870 {lab=cz}
N 400 1850 400 1870 {lab=rst}
N 480 1850 480 1870 {lab=rd_en}
N 560 1850 560 1870 {lab=ptr_clk}
N 640 1850 640 1870 {lab=nbias}
N 720 1850 720 1870 {lab=pbias}
C {ipin.sym} 480 -200 2 0 {name=p1 lab=vb}
C {iopin.sym} 160 -200 2 0 {name=p2 lab=rbus}
C {opin.sym} 1100 0 0 0 {name=p3 lab=aout}
C {ipin.sym} -80 700 0 0 {name=p4 lab=rd_clk}
C {ipin.sym} -80 780 0 0 {name=p5 lab=read_mode}
C {opin.sym} 360 1100 0 0 {name=p6 lab=rd_en}
C {opin.sym} 360 1700 0 0 {name=p7 lab=ptr_clk}
C {iopin.sym} -80 -220 3 0 {name=p8 lab=ibias}
C {opin.sym} -160 -60 2 0 {name=p9 lab=nbias}
C {iopin.sym} -160 -460 2 0 {name=p10 lab=vdd}
C {iopin.sym} -160 300 2 0 {name=p11 lab=vss}
C {lab_wire.sym} 160 -320 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {lab_wire.sym} 360 -260 0 0 {name=l2 sig_type=std_logic lab=tail}
C {lab_wire.sym} 280 0 0 0 {name=l3 sig_type=std_logic lab=d1}
C {lab_wire.sym} 400 160 0 0 {name=l4 sig_type=std_logic lab=x}
C {lab_wire.sym} 480 -5 0 0 {name=l5 sig_type=std_logic lab=cz}
C {lab_pin.sym} 310 -200 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 370 -200 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -50 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 140 0 0 {name=l9 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1040 140 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 185 0 1 {name=l12 sig_type=std_logic lab=rbus}
C {lab_pin.sym} 880 190 3 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 270 1 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_m1.sym} -80 -150 0 0 {name=R_link W=0.5 L=1 model=res_generic_m1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -100 270 0 0 {name=MB0 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 270 0 0 {name=MB1 L=1 W=8 nf=2 mult=1 ad=1.16 pd=8.58 as=2.32 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -370 0 0 {name=MB2 L=1 W=64 nf=8 mult=1 ad=9.28 pd=66.32 as=11.6 ps=82.9 nrd=0.004531 nrs=0.004531 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -370 0 0 {name=M5 L=1 W=192 nf=12 mult=1 ad=27.84 pd=195.5 as=32.48 ps=228.1 nrd=0.00151 nrs=0.00151 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -200 0 0 {name=M1 L=0.5 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -200 0 1 {name=M2 L=0.5 W=24 nf=2 mult=1 ad=3.48 pd=24.58 as=6.96 ps=49.16 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 270 0 1 {name=M3 L=1 W=16 nf=2 mult=1 ad=2.32 pd=16.58 as=4.64 ps=33.16 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 270 0 0 {name=M4 L=1 W=16 nf=2 mult=1 ad=2.32 pd=16.58 as=4.64 ps=33.16 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 270 0 0 {name=M6 L=0.5 W=60 nf=6 mult=1 ad=8.7 pd=61.74 as=11.6 ps=82.32 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -370 0 0 {name=M7 L=1 W=320 nf=16 mult=1 ad=46.4 pd=324.6 as=52.2 ps=365.2 nrd=0.0009062 nrs=0.0009062 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -50 0 0 {name=Rz L=1 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 40 0 0 {name=Cc W=17 L=17 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 140 0 0 {name=M_rst L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 230 0 0 {name=M_dummy L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {inv_0p42_0p84.sym} 880 230 0 0 {name=x_dummy}
C {lab_wire.sym} 950 230 0 0 {name=l69 sig_type=std_logic lab=rst_late_b}
C {inv_0p42_0p84.sym} 0 700 0 0 {name=x_clkb}
C {nand2_0p84_0p84.sym} 160 700 0 0 {name=x_req}
C {inv_0p42_0p84.sym} 320 700 0 0 {name=x_read}
C {lab_wire.sym} 60 700 0 0 {name=l15 sig_type=std_logic lab=rd_clk_b}
C {lab_pin.sym} 100 710 0 0 {name=l16 sig_type=std_logic lab=read_mode}
C {lab_wire.sym} 240 700 0 0 {name=l17 sig_type=std_logic lab=read_b}
C {lab_pin.sym} 420 700 0 1 {name=l18 sig_type=std_logic lab=read}
C {lab_pin.sym} -40 660 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 740 0 0 {name=l20 sig_type=std_logic lab=vss}
C {nor2_0p42_1p68.sym} 0 900 0 0 {name=x_rst}
C {inv_0p84_1p68.sym} 120 900 0 0 {name=x_rst1}
C {inv_0p84_1p68.sym} 240 900 0 0 {name=x_rst2}
C {lab_pin.sym} -80 890 0 0 {name=l21 sig_type=std_logic lab=rd_en_late}
C {lab_pin.sym} -80 910 0 0 {name=l22 sig_type=std_logic lab=read}
C {lab_wire.sym} 60 900 0 0 {name=l23 sig_type=std_logic lab=rst_next}
C {lab_wire.sym} 180 900 0 0 {name=l24 sig_type=std_logic lab=rst_i}
C {lab_pin.sym} 340 900 0 1 {name=l25 sig_type=std_logic lab=rst}
C {lab_pin.sym} -40 860 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 940 0 0 {name=l27 sig_type=std_logic lab=vss}
C {nor2_0p42_1p68.sym} 0 1100 0 0 {name=x_rden}
C {inv_0p84_1p68.sym} 120 1100 0 0 {name=x_rden1}
C {inv_2_4.sym} 240 1100 0 0 {name=x_rden2}
C {lab_pin.sym} -80 1090 0 0 {name=l28 sig_type=std_logic lab=rst_late}
C {lab_pin.sym} -80 1110 0 0 {name=l29 sig_type=std_logic lab=read_b}
C {lab_wire.sym} 60 1100 0 0 {name=l30 sig_type=std_logic lab=rd_en_next}
C {lab_wire.sym} 180 1100 0 0 {name=l31 sig_type=std_logic lab=rd_en_i}
C {lab_pin.sym} -40 1060 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 1140 0 0 {name=l33 sig_type=std_logic lab=vss}
C {inv_0p42_0p84.sym} 0 1300 0 0 {name=x_rst_dly1}
C {sky130_fd_pr/res_high_po_0p35.sym} 110 1300 3 0 {name=R_rst_1 L=8.5 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 1330 0 0 {name=C_rst_1 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {inv_0p42_0p84.sym} 300 1300 0 0 {name=x_rst_dly2}
C {sky130_fd_pr/res_high_po_0p35.sym} 410 1300 3 0 {name=R_rst_2 L=8.5 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1330 0 0 {name=C_rst_2 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {inv_0p42_0p84.sym} 600 1300 0 0 {name=x_rst_dly3}
C {inv_0p42_0p84.sym} 720 1300 0 0 {name=x_rst_dly4}
C {lab_pin.sym} -80 1300 0 0 {name=l34 sig_type=std_logic lab=rst}
C {lab_wire.sym} 60 1300 0 0 {name=l35 sig_type=std_logic lab=rst_d1}
C {lab_wire.sym} 220 1300 0 0 {name=l36 sig_type=std_logic lab=rst_s1}
C {lab_wire.sym} 360 1300 0 0 {name=l37 sig_type=std_logic lab=rst_d2}
C {lab_wire.sym} 520 1300 0 0 {name=l38 sig_type=std_logic lab=rst_s2}
C {lab_wire.sym} 660 1300 0 0 {name=l39 sig_type=std_logic lab=rst_d3}
C {lab_pin.sym} 820 1300 0 1 {name=l40 sig_type=std_logic lab=rst_late}
C {lab_pin.sym} -40 1260 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 1360 0 0 {name=l42 sig_type=std_logic lab=vss}
C {inv_0p42_0p84.sym} 0 1500 0 0 {name=x_rd_en_dly1}
C {sky130_fd_pr/res_high_po_0p35.sym} 110 1500 3 0 {name=R_rd_en_1 L=8.5 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 1530 0 0 {name=C_rd_en_1 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {inv_0p42_0p84.sym} 300 1500 0 0 {name=x_rd_en_dly2}
C {sky130_fd_pr/res_high_po_0p35.sym} 410 1500 3 0 {name=R_rd_en_2 L=8.5 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1530 0 0 {name=C_rd_en_2 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {inv_0p42_0p84.sym} 600 1500 0 0 {name=x_rd_en_dly3}
C {inv_0p42_0p84.sym} 720 1500 0 0 {name=x_rd_en_dly4}
C {lab_pin.sym} -80 1500 0 0 {name=l43 sig_type=std_logic lab=rd_en}
C {lab_wire.sym} 60 1500 0 0 {name=l44 sig_type=std_logic lab=rd_en_d1}
C {lab_wire.sym} 220 1500 0 0 {name=l45 sig_type=std_logic lab=rd_en_s1}
C {lab_wire.sym} 360 1500 0 0 {name=l46 sig_type=std_logic lab=rd_en_d2}
C {lab_wire.sym} 520 1500 0 0 {name=l47 sig_type=std_logic lab=rd_en_s2}
C {lab_wire.sym} 660 1500 0 0 {name=l48 sig_type=std_logic lab=rd_en_d3}
C {lab_pin.sym} 820 1500 0 1 {name=l49 sig_type=std_logic lab=rd_en_late}
C {lab_pin.sym} -40 1460 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 1560 0 0 {name=l51 sig_type=std_logic lab=vss}
C {nor2_0p42_1p68.sym} 0 1700 0 0 {name=x_ptr}
C {inv_0p42_0p84.sym} 120 1700 0 0 {name=x_ptr1}
C {inv_0p84_1p68.sym} 240 1700 0 0 {name=x_ptr2}
C {lab_pin.sym} -80 1690 0 0 {name=l52 sig_type=std_logic lab=rd_en}
C {lab_pin.sym} -80 1710 0 0 {name=l53 sig_type=std_logic lab=rd_clk_b}
C {lab_wire.sym} 60 1700 0 0 {name=l54 sig_type=std_logic lab=ptr_clk_next}
C {lab_wire.sym} 180 1700 0 0 {name=l55 sig_type=std_logic lab=ptr_clk_n}
C {lab_pin.sym} -40 1660 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 1740 0 0 {name=l57 sig_type=std_logic lab=vss}
C {capa.sym} 0 1900 0 0 {name=Cw_aout value=20f m=1}
C {capa.sym} 80 1900 0 0 {name=Cw_rbus value=5f m=1}
C {capa.sym} 160 1900 0 0 {name=Cw_x value=5f m=1}
C {capa.sym} 240 1900 0 0 {name=Cw_tail value=5f m=1}
C {capa.sym} 320 1900 0 0 {name=Cw_cz value=3f m=1}
C {capa.sym} 400 1900 0 0 {name=Cw_rst value=3f m=1}
C {capa.sym} 480 1900 0 0 {name=Cw_rd_en value=10f m=1}
C {capa.sym} 560 1900 0 0 {name=Cw_ptr_clk value=5f m=1}
C {capa.sym} 640 1900 0 0 {name=Cw_nbias value=10f m=1}
C {capa.sym} 720 1900 0 0 {name=Cw_pbias value=5f m=1}
C {lab_pin.sym} 0 1850 3 0 {name=l58 sig_type=std_logic lab=aout}
C {lab_pin.sym} 80 1850 3 0 {name=l59 sig_type=std_logic lab=rbus}
C {lab_pin.sym} 160 1850 3 0 {name=l60 sig_type=std_logic lab=x}
C {lab_pin.sym} 240 1850 3 0 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 1850 3 0 {name=l62 sig_type=std_logic lab=cz}
C {lab_pin.sym} 400 1850 3 0 {name=l63 sig_type=std_logic lab=rst}
C {lab_pin.sym} 480 1850 3 0 {name=l64 sig_type=std_logic lab=rd_en}
C {lab_pin.sym} 560 1850 3 0 {name=l65 sig_type=std_logic lab=ptr_clk}
C {lab_pin.sym} 640 1850 3 0 {name=l66 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 720 1850 3 0 {name=l67 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -40 1930 0 0 {name=l68 sig_type=std_logic lab=vss}
