v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampling_array} -1080 -1000 0 0 0.6 0.6 {}
T {order the mode switches
Each side is enabled only after the other side's NMOS gate, which turns
off last, has been seen low through two more inverters, so the slow edge
of a large gate has reached the rail first.} -380 -840 0 0 0.2 0.2 {}
T {M_in enable} -1030 -345 0 0 0.15 0.15 {}
T {M_out enable} -1030 -545 0 0 0.15 0.15 {}
T {connect vin to the top bus and the top bus to aout
The plain M_in holds the bus at vin outside a burst. Its native device carries
mid-range, where the LVT NMOS is off and the LVT PMOS has little overdrive at
ss_m40. M_out gives 157 to 291 ohm over 0.55 to 1.25 V at ss_m40 and fs_105.} -1080 -300 0 0 0.2 0.2 {}
T {native, with the TG under 150 ohm
at 0.6 to 1.2 V, ss_m40} -1080 20 0 0 0.15 0.15 {}
T {low end} -900 20 0 0 0.15 0.15 {}
T {high end, LVT
minimum length} -800 -200 0 0 0.15 0.15 {}
T {under 300 ohm, pole above
500 MHz in the read loop} -620 20 0 0 0.15 0.15 {}
T {sixteen cells, in the order of the layout} 0 -200 0 0 0.3 0.3 {}
T {form each read line from ptr and rd_en} 0 280 0 0 0.3 0.3 {}
T {bootstrap M_in while a write line is high
wr16 is high from the leading edge of A_in to the end of the burst. Outside that
window CB is charged to vdd and the plain switch alone holds the bus at vin.
Inside it CB sits between vin and the gate of MBS, so its V_GS stays near vdd.} -2200 -560 0 0 0.2 0.2 {}
T {boost window} -2150 -345 0 0 0.15 0.15 {}
T {buffer wr16 beside cell 16
The boost gate sits at the far end of the row. It gets a buffered copy,
so wr16 carries one small gate and a short wire like the other write lines.} 4680 -500 0 0 0.2 0.2 {}
T {3.3 V devices wherever a gate
or drain rises above vdd} -2200 20 0 0 0.15 0.15 {}
T {takes B to vin at once,
so the boost settles at ss_m40} -1600 20 0 0 0.15 0.15 {}
N -980 -80 4800 -80 {lab=top}
N -100 80 4780 80 {lab=vc}
N -160 120 4800 120 {lab=rbus}
N -220 160 4820 160 {lab=vss}
N -980 -20 -980 0 {lab=vin}
N -860 -20 -860 0 {lab=vin}
N -1040 0 -700 0 {lab=vin}
N -700 0 -700 -160 {lab=vin}
N -700 -160 -740 -160 {lab=vin}
N -740 -160 -740 -140 {lab=vin}
N -540 -20 -540 0 {lab=aout}
N -540 0 -380 0 {lab=aout}
N -380 0 -380 -160 {lab=aout}
N -380 -160 -420 -160 {lab=aout}
N -420 -160 -420 -140 {lab=aout}
N -380 0 -320 0 {lab=aout}
N -980 -50 -960 -50 {lab=vss}
N -860 -50 -840 -50 {lab=vss}
N -740 -110 -720 -110 {lab=vdd}
N -540 -50 -520 -50 {lab=vss}
N -420 -110 -400 -110 {lab=vdd}
N -1020 -50 -1040 -50 {lab=in_on}
N -900 -50 -920 -50 {lab=in_on}
N -780 -110 -800 -110 {lab=in_off}
N -580 -50 -600 -50 {lab=out_on}
N -460 -110 -480 -110 {lab=out_off}
N -1080 -410 -1040 -410 {lab=out_seen}
N -1080 -390 -1040 -390 {lab=read_mode}
N -960 -400 -920 -400 {lab=in_enable}
N -840 -400 -800 -400 {lab=in_off}
N -720 -400 -680 -400 {lab=in_on}
N -600 -400 -560 -400 {lab=in_sense_n}
N -480 -400 -440 -400 {lab=in_seen}
N -1040 -440 -500 -440 {lab=vdd}
N -1040 -360 -500 -360 {lab=vss}
N -1080 -610 -1040 -610 {lab=in_seen}
N -1080 -590 -1040 -590 {lab=write_mode}
N -960 -600 -920 -600 {lab=out_enable}
N -840 -600 -800 -600 {lab=out_off}
N -720 -600 -680 -600 {lab=out_on}
N -600 -600 -560 -600 {lab=out_sense_n}
N -480 -600 -440 -600 {lab=out_seen}
N -1040 -640 -500 -640 {lab=vdd}
N -1040 -560 -500 -560 {lab=vss}
N -1080 -800 -1040 -800 {lab=read_mode}
N -960 -800 -920 -800 {lab=write_mode}
N -200 360 4900 360 {lab=vdd}
N -200 440 4900 440 {lab=vss}
N -200 480 4680 480 {lab=rd_en}
N -100 -20 -60 -20 {lab=wr1}
N -100 20 -60 20 {lab=rd1}
N 60 -30 120 -30 {lab=bottom1}
N -20 400 40 400 {lab=rd1_n}
N 120 400 160 400 {lab=rd1}
N -140 390 -100 390 {lab=ptr1}
N -120 480 -120 410 {lab=rd_en}
N -120 410 -100 410 {lab=rd_en}
N 220 -20 260 -20 {lab=wr2}
N 220 20 260 20 {lab=rd2}
N 380 -30 440 -30 {lab=bottom2}
N 300 400 360 400 {lab=rd2_n}
N 440 400 480 400 {lab=rd2}
N 180 390 220 390 {lab=ptr2}
N 200 480 200 410 {lab=rd_en}
N 200 410 220 410 {lab=rd_en}
N 540 -20 580 -20 {lab=wr3}
N 540 20 580 20 {lab=rd3}
N 700 -30 760 -30 {lab=bottom3}
N 620 400 680 400 {lab=rd3_n}
N 760 400 800 400 {lab=rd3}
N 500 390 540 390 {lab=ptr3}
N 520 480 520 410 {lab=rd_en}
N 520 410 540 410 {lab=rd_en}
N 860 -20 900 -20 {lab=wr4}
N 860 20 900 20 {lab=rd4}
N 1020 -30 1080 -30 {lab=bottom4}
N 940 400 1000 400 {lab=rd4_n}
N 1080 400 1120 400 {lab=rd4}
N 820 390 860 390 {lab=ptr4}
N 840 480 840 410 {lab=rd_en}
N 840 410 860 410 {lab=rd_en}
N 1180 -20 1220 -20 {lab=wr5}
N 1180 20 1220 20 {lab=rd5}
N 1340 -30 1400 -30 {lab=bottom5}
N 1260 400 1320 400 {lab=rd5_n}
N 1400 400 1440 400 {lab=rd5}
N 1140 390 1180 390 {lab=ptr5}
N 1160 480 1160 410 {lab=rd_en}
N 1160 410 1180 410 {lab=rd_en}
N 1500 -20 1540 -20 {lab=wr6}
N 1500 20 1540 20 {lab=rd6}
N 1660 -30 1720 -30 {lab=bottom6}
N 1580 400 1640 400 {lab=rd6_n}
N 1720 400 1760 400 {lab=rd6}
N 1460 390 1500 390 {lab=ptr6}
N 1480 480 1480 410 {lab=rd_en}
N 1480 410 1500 410 {lab=rd_en}
N 1820 -20 1860 -20 {lab=wr7}
N 1820 20 1860 20 {lab=rd7}
N 1980 -30 2040 -30 {lab=bottom7}
N 1900 400 1960 400 {lab=rd7_n}
N 2040 400 2080 400 {lab=rd7}
N 1780 390 1820 390 {lab=ptr7}
N 1800 480 1800 410 {lab=rd_en}
N 1800 410 1820 410 {lab=rd_en}
N 2140 -20 2180 -20 {lab=wr8}
N 2140 20 2180 20 {lab=rd8}
N 2300 -30 2360 -30 {lab=bottom8}
N 2220 400 2280 400 {lab=rd8_n}
N 2360 400 2400 400 {lab=rd8}
N 2100 390 2140 390 {lab=ptr8}
N 2120 480 2120 410 {lab=rd_en}
N 2120 410 2140 410 {lab=rd_en}
N 2460 -20 2500 -20 {lab=wr9}
N 2460 20 2500 20 {lab=rd9}
N 2620 -30 2680 -30 {lab=bottom9}
N 2540 400 2600 400 {lab=rd9_n}
N 2680 400 2720 400 {lab=rd9}
N 2420 390 2460 390 {lab=ptr9}
N 2440 480 2440 410 {lab=rd_en}
N 2440 410 2460 410 {lab=rd_en}
N 2780 -20 2820 -20 {lab=wr10}
N 2780 20 2820 20 {lab=rd10}
N 2940 -30 3000 -30 {lab=bottom10}
N 2860 400 2920 400 {lab=rd10_n}
N 3000 400 3040 400 {lab=rd10}
N 2740 390 2780 390 {lab=ptr10}
N 2760 480 2760 410 {lab=rd_en}
N 2760 410 2780 410 {lab=rd_en}
N 3100 -20 3140 -20 {lab=wr11}
N 3100 20 3140 20 {lab=rd11}
N 3260 -30 3320 -30 {lab=bottom11}
N 3180 400 3240 400 {lab=rd11_n}
N 3320 400 3360 400 {lab=rd11}
N 3060 390 3100 390 {lab=ptr11}
N 3080 480 3080 410 {lab=rd_en}
N 3080 410 3100 410 {lab=rd_en}
N 3420 -20 3460 -20 {lab=wr12}
N 3420 20 3460 20 {lab=rd12}
N 3580 -30 3640 -30 {lab=bottom12}
N 3500 400 3560 400 {lab=rd12_n}
N 3640 400 3680 400 {lab=rd12}
N 3380 390 3420 390 {lab=ptr12}
N 3400 480 3400 410 {lab=rd_en}
N 3400 410 3420 410 {lab=rd_en}
N 3740 -20 3780 -20 {lab=wr13}
N 3740 20 3780 20 {lab=rd13}
N 3900 -30 3960 -30 {lab=bottom13}
N 3820 400 3880 400 {lab=rd13_n}
N 3960 400 4000 400 {lab=rd13}
N 3700 390 3740 390 {lab=ptr13}
N 3720 480 3720 410 {lab=rd_en}
N 3720 410 3740 410 {lab=rd_en}
N 4060 -20 4100 -20 {lab=wr14}
N 4060 20 4100 20 {lab=rd14}
N 4220 -30 4280 -30 {lab=bottom14}
N 4140 400 4200 400 {lab=rd14_n}
N 4280 400 4320 400 {lab=rd14}
N 4020 390 4060 390 {lab=ptr14}
N 4040 480 4040 410 {lab=rd_en}
N 4040 410 4060 410 {lab=rd_en}
N 4380 -20 4420 -20 {lab=wr15}
N 4380 20 4420 20 {lab=rd15}
N 4540 -30 4600 -30 {lab=bottom15}
N 4460 400 4520 400 {lab=rd15_n}
N 4600 400 4640 400 {lab=rd15}
N 4340 390 4380 390 {lab=ptr15}
N 4360 480 4360 410 {lab=rd_en}
N 4360 410 4380 410 {lab=rd_en}
N 4700 -20 4740 -20 {lab=wr16}
N 4700 20 4740 20 {lab=rd16}
N 4860 -30 4920 -30 {lab=bottom16}
N 4780 400 4840 400 {lab=rd16_n}
N 4920 400 4960 400 {lab=rd16}
N -100 40 -60 40 {lab=rd1_n}
N 220 40 260 40 {lab=rd2_n}
N 540 40 580 40 {lab=rd3_n}
N 860 40 900 40 {lab=rd4_n}
N 1180 40 1220 40 {lab=rd5_n}
N 1500 40 1540 40 {lab=rd6_n}
N 1820 40 1860 40 {lab=rd7_n}
N 2140 40 2180 40 {lab=rd8_n}
N 2460 40 2500 40 {lab=rd9_n}
N 2780 40 2820 40 {lab=rd10_n}
N 3100 40 3140 40 {lab=rd11_n}
N 3420 40 3460 40 {lab=rd12_n}
N 3740 40 3780 40 {lab=rd13_n}
N 4060 40 4100 40 {lab=rd14_n}
N 4380 40 4420 40 {lab=rd15_n}
N 4700 40 4740 40 {lab=rd16_n}
N 4660 390 4700 390 {lab=ptr16}
N 4680 480 4680 410 {lab=rd_en}
N 4680 410 4700 410 {lab=rd_en}
N -2140 -440 -1860 -440 {lab=vdd}
N -2140 -360 -1860 -360 {lab=vss}
N -2180 -410 -2140 -410 {lab=wr16_buf}
N 4860 -340 5020 -340 {lab=vdd}
N 4860 -260 5020 -260 {lab=vss}
N 4820 -300 4860 -300 {lab=wr16}
N 4940 -300 4980 -300 {lab=wr16_n}
N 5060 -300 5100 -300 {lab=wr16_buf}
N -2180 -390 -2140 -390 {lab=in_on}
N -2060 -400 -2020 -400 {lab=boost_n}
N -1940 -400 -1900 -400 {lab=boost_on}
N -1820 -400 -1780 -400 {lab=boost_off}
N -2100 -280 -2100 -260 {lab=boot}
N -2100 -280 -2080 -280 {lab=boot}
N -2080 -280 -1940 -280 {lab=boot}
N -1940 -280 -1940 -260 {lab=boot}
N -1940 -280 -1920 -280 {lab=boot}
N -1920 -280 -1800 -280 {lab=boot}
N -1800 -280 -1800 -260 {lab=boot}
N -2100 -230 -2080 -230 {lab=boot}
N -2080 -230 -2080 -280 {lab=boot}
N -1940 -230 -1920 -230 {lab=boot}
N -1920 -230 -1920 -280 {lab=boot}
N -2140 -230 -2160 -230 {lab=gate}
N -2160 -230 -2160 -140 {lab=gate}
N -2160 -140 -2100 -140 {lab=gate}
N -2100 -140 -1980 -140 {lab=gate}
N -1980 -140 -1940 -140 {lab=gate}
N -1940 -140 -1860 -140 {lab=gate}
N -2100 -140 -2100 -80 {lab=gate}
N -1940 -200 -1940 -140 {lab=gate}
N -1980 -140 -1980 -50 {lab=gate}
N -1860 -140 -1860 -50 {lab=gate}
N -1860 -50 -1840 -50 {lab=gate}
N -1800 -200 -1800 -110 {lab=boot_low}
N -1800 -110 -1800 -80 {lab=boot_low}
N -1800 -110 -1660 -110 {lab=boot_low}
N -1660 -110 -1660 -80 {lab=boot_low}
N -1660 -110 -1540 -110 {lab=boot_low}
N -1540 -110 -1540 -80 {lab=boot_low}
N -2100 -200 -2100 -180 {lab=vdd}
N -1980 -230 -2000 -230 {lab=boost_off}
N -2140 -50 -2160 -50 {lab=boost_off}
N -2100 -20 -2100 0 {lab=vss}
N -2100 -50 -2080 -50 {lab=vss}
N -1940 -80 -1940 -100 {lab=top}
N -1940 -20 -1940 0 {lab=vin}
N -1940 -50 -1920 -50 {lab=vss}
N -1800 -20 -1800 0 {lab=vin}
N -1800 -50 -1780 -50 {lab=vss}
N -1700 -50 -1720 -50 {lab=boost_off}
N -1660 -20 -1660 0 {lab=vss}
N -1660 -50 -1640 -50 {lab=vss}
N -1580 -50 -1600 -50 {lab=boost_on}
N -1540 -20 -1540 0 {lab=vin}
N -1540 -50 -1520 -50 {lab=vss}
N -1420 -80 -1420 -100 {lab=vin}
N -1420 -20 -1420 0 {lab=boot_low}
N -1460 -50 -1480 -50 {lab=boost_off}
N -1420 -50 -1400 -50 {lab=vdd}
C {iopin.sym} -1040 0 2 0 {name=p1 lab=vin}
C {iopin.sym} -100 80 2 0 {name=p2 lab=vc}
C {iopin.sym} -320 0 0 0 {name=p3 lab=aout}
C {iopin.sym} -160 120 2 0 {name=p4 lab=rbus}
C {ipin.sym} -100 -20 0 0 {name=p5 lab=wr1}
C {ipin.sym} 220 -20 0 0 {name=p6 lab=wr2}
C {ipin.sym} 540 -20 0 0 {name=p7 lab=wr3}
C {ipin.sym} 860 -20 0 0 {name=p8 lab=wr4}
C {ipin.sym} 1180 -20 0 0 {name=p9 lab=wr5}
C {ipin.sym} 1500 -20 0 0 {name=p10 lab=wr6}
C {ipin.sym} 1820 -20 0 0 {name=p11 lab=wr7}
C {ipin.sym} 2140 -20 0 0 {name=p12 lab=wr8}
C {ipin.sym} 2460 -20 0 0 {name=p13 lab=wr9}
C {ipin.sym} 2780 -20 0 0 {name=p14 lab=wr10}
C {ipin.sym} 3100 -20 0 0 {name=p15 lab=wr11}
C {ipin.sym} 3420 -20 0 0 {name=p16 lab=wr12}
C {ipin.sym} 3740 -20 0 0 {name=p17 lab=wr13}
C {ipin.sym} 4060 -20 0 0 {name=p18 lab=wr14}
C {ipin.sym} 4380 -20 0 0 {name=p19 lab=wr15}
C {ipin.sym} 4700 -20 0 0 {name=p20 lab=wr16}
C {ipin.sym} -140 390 0 0 {name=p21 lab=ptr1}
C {ipin.sym} 180 390 0 0 {name=p22 lab=ptr2}
C {ipin.sym} 500 390 0 0 {name=p23 lab=ptr3}
C {ipin.sym} 820 390 0 0 {name=p24 lab=ptr4}
C {ipin.sym} 1140 390 0 0 {name=p25 lab=ptr5}
C {ipin.sym} 1460 390 0 0 {name=p26 lab=ptr6}
C {ipin.sym} 1780 390 0 0 {name=p27 lab=ptr7}
C {ipin.sym} 2100 390 0 0 {name=p28 lab=ptr8}
C {ipin.sym} 2420 390 0 0 {name=p29 lab=ptr9}
C {ipin.sym} 2740 390 0 0 {name=p30 lab=ptr10}
C {ipin.sym} 3060 390 0 0 {name=p31 lab=ptr11}
C {ipin.sym} 3380 390 0 0 {name=p32 lab=ptr12}
C {ipin.sym} 3700 390 0 0 {name=p33 lab=ptr13}
C {ipin.sym} 4020 390 0 0 {name=p34 lab=ptr14}
C {ipin.sym} 4340 390 0 0 {name=p35 lab=ptr15}
C {ipin.sym} 4660 390 0 0 {name=p36 lab=ptr16}
C {ipin.sym} -200 480 0 0 {name=p37 lab=rd_en}
C {ipin.sym} -1080 -800 0 0 {name=p38 lab=read_mode}
C {iopin.sym} -200 360 2 0 {name=p39 lab=vdd}
C {iopin.sym} -220 160 2 0 {name=p40 lab=vss}
C {lab_wire.sym} -200 -80 0 0 {name=l1 sig_type=std_logic lab=top}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -1000 -50 0 0 {name=MIA L=0.5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -880 -50 0 0 {name=MIN L=0.15 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -760 -110 0 0 {name=MIP L=0.35 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -560 -50 0 0 {name=MOA L=0.5 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -440 -110 0 0 {name=MOP L=0.35 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -960 -50 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -840 -50 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -720 -110 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 -50 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -110 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1040 -50 0 0 {name=l7 sig_type=std_logic lab=in_on}
C {lab_pin.sym} -920 -50 0 0 {name=l8 sig_type=std_logic lab=in_on}
C {lab_pin.sym} -800 -110 0 0 {name=l9 sig_type=std_logic lab=in_off}
C {lab_pin.sym} -600 -50 0 0 {name=l10 sig_type=std_logic lab=out_on}
C {lab_pin.sym} -480 -110 0 0 {name=l11 sig_type=std_logic lab=out_off}
C {nor2_0p65_2.sym} -1000 -400 0 0 {name=x_in}
C {inv_1_2.sym} -880 -400 0 0 {name=x_in_off}
C {inv_1_2.sym} -760 -400 0 0 {name=x_in_on}
C {inv_0p65_1.sym} -640 -400 0 0 {name=x_in_sense}
C {inv_0p65_1.sym} -520 -400 0 0 {name=x_in_seen}
C {lab_pin.sym} -1080 -410 0 0 {name=l12 sig_type=std_logic lab=out_seen}
C {lab_pin.sym} -1080 -390 0 0 {name=l13 sig_type=std_logic lab=read_mode}
C {lab_wire.sym} -940 -400 0 0 {name=l14 sig_type=std_logic lab=in_enable}
C {lab_wire.sym} -820 -400 0 0 {name=l15 sig_type=std_logic lab=in_off}
C {lab_wire.sym} -700 -400 0 0 {name=l16 sig_type=std_logic lab=in_on}
C {lab_wire.sym} -580 -400 0 0 {name=l17 sig_type=std_logic lab=in_sense_n}
C {lab_pin.sym} -440 -400 0 1 {name=l18 sig_type=std_logic lab=in_seen}
C {lab_pin.sym} -1040 -440 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1040 -360 0 0 {name=l20 sig_type=std_logic lab=vss}
C {nor2_0p65_2.sym} -1000 -600 0 0 {name=x_out}
C {inv_1_2.sym} -880 -600 0 0 {name=x_out_off}
C {inv_1_2.sym} -760 -600 0 0 {name=x_out_on}
C {inv_0p65_1.sym} -640 -600 0 0 {name=x_out_sense}
C {inv_0p65_1.sym} -520 -600 0 0 {name=x_out_seen}
C {lab_pin.sym} -1080 -610 0 0 {name=l21 sig_type=std_logic lab=in_seen}
C {lab_pin.sym} -1080 -590 0 0 {name=l22 sig_type=std_logic lab=write_mode}
C {lab_wire.sym} -940 -600 0 0 {name=l23 sig_type=std_logic lab=out_enable}
C {lab_wire.sym} -820 -600 0 0 {name=l24 sig_type=std_logic lab=out_off}
C {lab_wire.sym} -700 -600 0 0 {name=l25 sig_type=std_logic lab=out_on}
C {lab_wire.sym} -580 -600 0 0 {name=l26 sig_type=std_logic lab=out_sense_n}
C {lab_pin.sym} -440 -600 0 1 {name=l27 sig_type=std_logic lab=out_seen}
C {lab_pin.sym} -1040 -640 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1040 -560 0 0 {name=l29 sig_type=std_logic lab=vss}
C {inv_0p65_1.sym} -1000 -800 0 0 {name=x_mode}
C {lab_pin.sym} -920 -800 0 1 {name=l30 sig_type=std_logic lab=write_mode}
C {lab_pin.sym} -1000 -840 3 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1000 -760 1 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 440 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sampling_cell.sym} 0 0 0 0 {name=x_cell1}
C {sampling_cell.sym} 320 0 0 0 {name=x_cell2}
C {sampling_cell.sym} 640 0 0 0 {name=x_cell3}
C {sampling_cell.sym} 960 0 0 0 {name=x_cell4}
C {sampling_cell.sym} 1280 0 0 0 {name=x_cell5}
C {sampling_cell.sym} 1600 0 0 0 {name=x_cell6}
C {sampling_cell.sym} 1920 0 0 0 {name=x_cell7}
C {sampling_cell.sym} 2240 0 0 0 {name=x_cell8}
C {sampling_cell.sym} 2560 0 0 0 {name=x_cell9}
C {sampling_cell.sym} 2880 0 0 0 {name=x_cell10}
C {sampling_cell.sym} 3200 0 0 0 {name=x_cell11}
C {sampling_cell.sym} 3520 0 0 0 {name=x_cell12}
C {sampling_cell.sym} 3840 0 0 0 {name=x_cell13}
C {sampling_cell.sym} 4160 0 0 0 {name=x_cell14}
C {sampling_cell.sym} 4480 0 0 0 {name=x_cell15}
C {sampling_cell.sym} 4800 0 0 0 {name=x_cell16}
C {lab_pin.sym} -100 20 0 0 {name=lc1 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 220 20 0 0 {name=lc2 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 540 20 0 0 {name=lc3 sig_type=std_logic lab=rd3}
C {lab_pin.sym} 860 20 0 0 {name=lc4 sig_type=std_logic lab=rd4}
C {lab_pin.sym} 1180 20 0 0 {name=lc5 sig_type=std_logic lab=rd5}
C {lab_pin.sym} 1500 20 0 0 {name=lc6 sig_type=std_logic lab=rd6}
C {lab_pin.sym} 1820 20 0 0 {name=lc7 sig_type=std_logic lab=rd7}
C {lab_pin.sym} 2140 20 0 0 {name=lc8 sig_type=std_logic lab=rd8}
C {lab_pin.sym} 2460 20 0 0 {name=lc9 sig_type=std_logic lab=rd9}
C {lab_pin.sym} 2780 20 0 0 {name=lc10 sig_type=std_logic lab=rd10}
C {lab_pin.sym} 3100 20 0 0 {name=lc11 sig_type=std_logic lab=rd11}
C {lab_pin.sym} 3420 20 0 0 {name=lc12 sig_type=std_logic lab=rd12}
C {lab_pin.sym} 3740 20 0 0 {name=lc13 sig_type=std_logic lab=rd13}
C {lab_pin.sym} 4060 20 0 0 {name=lc14 sig_type=std_logic lab=rd14}
C {lab_pin.sym} 4380 20 0 0 {name=lc15 sig_type=std_logic lab=rd15}
C {lab_pin.sym} 4700 20 0 0 {name=lc16 sig_type=std_logic lab=rd16}
C {lab_pin.sym} -100 40 0 0 {name=lr1 sig_type=std_logic lab=rd1_n}
C {lab_pin.sym} 220 40 0 0 {name=lr2 sig_type=std_logic lab=rd2_n}
C {lab_pin.sym} 540 40 0 0 {name=lr3 sig_type=std_logic lab=rd3_n}
C {lab_pin.sym} 860 40 0 0 {name=lr4 sig_type=std_logic lab=rd4_n}
C {lab_pin.sym} 1180 40 0 0 {name=lr5 sig_type=std_logic lab=rd5_n}
C {lab_pin.sym} 1500 40 0 0 {name=lr6 sig_type=std_logic lab=rd6_n}
C {lab_pin.sym} 1820 40 0 0 {name=lr7 sig_type=std_logic lab=rd7_n}
C {lab_pin.sym} 2140 40 0 0 {name=lr8 sig_type=std_logic lab=rd8_n}
C {lab_pin.sym} 2460 40 0 0 {name=lr9 sig_type=std_logic lab=rd9_n}
C {lab_pin.sym} 2780 40 0 0 {name=lr10 sig_type=std_logic lab=rd10_n}
C {lab_pin.sym} 3100 40 0 0 {name=lr11 sig_type=std_logic lab=rd11_n}
C {lab_pin.sym} 3420 40 0 0 {name=lr12 sig_type=std_logic lab=rd12_n}
C {lab_pin.sym} 3740 40 0 0 {name=lr13 sig_type=std_logic lab=rd13_n}
C {lab_pin.sym} 4060 40 0 0 {name=lr14 sig_type=std_logic lab=rd14_n}
C {lab_pin.sym} 4380 40 0 0 {name=lr15 sig_type=std_logic lab=rd15_n}
C {lab_pin.sym} 4700 40 0 0 {name=lr16 sig_type=std_logic lab=rd16_n}
C {lab_pin.sym} 120 -30 0 1 {name=lb1 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 440 -30 0 1 {name=lb2 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 760 -30 0 1 {name=lb3 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} 1080 -30 0 1 {name=lb4 sig_type=std_logic lab=bottom4}
C {lab_pin.sym} 1400 -30 0 1 {name=lb5 sig_type=std_logic lab=bottom5}
C {lab_pin.sym} 1720 -30 0 1 {name=lb6 sig_type=std_logic lab=bottom6}
C {lab_pin.sym} 2040 -30 0 1 {name=lb7 sig_type=std_logic lab=bottom7}
C {lab_pin.sym} 2360 -30 0 1 {name=lb8 sig_type=std_logic lab=bottom8}
C {lab_pin.sym} 2680 -30 0 1 {name=lb9 sig_type=std_logic lab=bottom9}
C {lab_pin.sym} 3000 -30 0 1 {name=lb10 sig_type=std_logic lab=bottom10}
C {lab_pin.sym} 3320 -30 0 1 {name=lb11 sig_type=std_logic lab=bottom11}
C {lab_pin.sym} 3640 -30 0 1 {name=lb12 sig_type=std_logic lab=bottom12}
C {lab_pin.sym} 3960 -30 0 1 {name=lb13 sig_type=std_logic lab=bottom13}
C {lab_pin.sym} 4280 -30 0 1 {name=lb14 sig_type=std_logic lab=bottom14}
C {lab_pin.sym} 4600 -30 0 1 {name=lb15 sig_type=std_logic lab=bottom15}
C {lab_pin.sym} 4920 -30 0 1 {name=lb16 sig_type=std_logic lab=bottom16}
C {nand2_0p65_1.sym} -60 400 0 0 {name=x_sel1}
C {nand2_0p65_1.sym} 260 400 0 0 {name=x_sel2}
C {nand2_0p65_1.sym} 580 400 0 0 {name=x_sel3}
C {nand2_0p65_1.sym} 900 400 0 0 {name=x_sel4}
C {nand2_0p65_1.sym} 1220 400 0 0 {name=x_sel5}
C {nand2_0p65_1.sym} 1540 400 0 0 {name=x_sel6}
C {nand2_0p65_1.sym} 1860 400 0 0 {name=x_sel7}
C {nand2_0p65_1.sym} 2180 400 0 0 {name=x_sel8}
C {nand2_0p65_1.sym} 2500 400 0 0 {name=x_sel9}
C {nand2_0p65_1.sym} 2820 400 0 0 {name=x_sel10}
C {nand2_0p65_1.sym} 3140 400 0 0 {name=x_sel11}
C {nand2_0p65_1.sym} 3460 400 0 0 {name=x_sel12}
C {nand2_0p65_1.sym} 3780 400 0 0 {name=x_sel13}
C {nand2_0p65_1.sym} 4100 400 0 0 {name=x_sel14}
C {nand2_0p65_1.sym} 4420 400 0 0 {name=x_sel15}
C {nand2_0p65_1.sym} 4740 400 0 0 {name=x_sel16}
C {inv_0p65_1.sym} 80 400 0 0 {name=x_rd1}
C {inv_0p65_1.sym} 400 400 0 0 {name=x_rd2}
C {inv_0p65_1.sym} 720 400 0 0 {name=x_rd3}
C {inv_0p65_1.sym} 1040 400 0 0 {name=x_rd4}
C {inv_0p65_1.sym} 1360 400 0 0 {name=x_rd5}
C {inv_0p65_1.sym} 1680 400 0 0 {name=x_rd6}
C {inv_0p65_1.sym} 2000 400 0 0 {name=x_rd7}
C {inv_0p65_1.sym} 2320 400 0 0 {name=x_rd8}
C {inv_0p65_1.sym} 2640 400 0 0 {name=x_rd9}
C {inv_0p65_1.sym} 2960 400 0 0 {name=x_rd10}
C {inv_0p65_1.sym} 3280 400 0 0 {name=x_rd11}
C {inv_0p65_1.sym} 3600 400 0 0 {name=x_rd12}
C {inv_0p65_1.sym} 3920 400 0 0 {name=x_rd13}
C {inv_0p65_1.sym} 4240 400 0 0 {name=x_rd14}
C {inv_0p65_1.sym} 4560 400 0 0 {name=x_rd15}
C {inv_0p65_1.sym} 4880 400 0 0 {name=x_rd16}
C {lab_wire.sym} 10 400 0 0 {name=ln1 sig_type=std_logic lab=rd1_n}
C {lab_wire.sym} 330 400 0 0 {name=ln2 sig_type=std_logic lab=rd2_n}
C {lab_wire.sym} 650 400 0 0 {name=ln3 sig_type=std_logic lab=rd3_n}
C {lab_wire.sym} 970 400 0 0 {name=ln4 sig_type=std_logic lab=rd4_n}
C {lab_wire.sym} 1290 400 0 0 {name=ln5 sig_type=std_logic lab=rd5_n}
C {lab_wire.sym} 1610 400 0 0 {name=ln6 sig_type=std_logic lab=rd6_n}
C {lab_wire.sym} 1930 400 0 0 {name=ln7 sig_type=std_logic lab=rd7_n}
C {lab_wire.sym} 2250 400 0 0 {name=ln8 sig_type=std_logic lab=rd8_n}
C {lab_wire.sym} 2570 400 0 0 {name=ln9 sig_type=std_logic lab=rd9_n}
C {lab_wire.sym} 2890 400 0 0 {name=ln10 sig_type=std_logic lab=rd10_n}
C {lab_wire.sym} 3210 400 0 0 {name=ln11 sig_type=std_logic lab=rd11_n}
C {lab_wire.sym} 3530 400 0 0 {name=ln12 sig_type=std_logic lab=rd12_n}
C {lab_wire.sym} 3850 400 0 0 {name=ln13 sig_type=std_logic lab=rd13_n}
C {lab_wire.sym} 4170 400 0 0 {name=ln14 sig_type=std_logic lab=rd14_n}
C {lab_wire.sym} 4490 400 0 0 {name=ln15 sig_type=std_logic lab=rd15_n}
C {lab_wire.sym} 4810 400 0 0 {name=ln16 sig_type=std_logic lab=rd16_n}
C {lab_pin.sym} 160 400 0 1 {name=ld1 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 480 400 0 1 {name=ld2 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 800 400 0 1 {name=ld3 sig_type=std_logic lab=rd3}
C {lab_pin.sym} 1120 400 0 1 {name=ld4 sig_type=std_logic lab=rd4}
C {lab_pin.sym} 1440 400 0 1 {name=ld5 sig_type=std_logic lab=rd5}
C {lab_pin.sym} 1760 400 0 1 {name=ld6 sig_type=std_logic lab=rd6}
C {lab_pin.sym} 2080 400 0 1 {name=ld7 sig_type=std_logic lab=rd7}
C {lab_pin.sym} 2400 400 0 1 {name=ld8 sig_type=std_logic lab=rd8}
C {lab_pin.sym} 2720 400 0 1 {name=ld9 sig_type=std_logic lab=rd9}
C {lab_pin.sym} 3040 400 0 1 {name=ld10 sig_type=std_logic lab=rd10}
C {lab_pin.sym} 3360 400 0 1 {name=ld11 sig_type=std_logic lab=rd11}
C {lab_pin.sym} 3680 400 0 1 {name=ld12 sig_type=std_logic lab=rd12}
C {lab_pin.sym} 4000 400 0 1 {name=ld13 sig_type=std_logic lab=rd13}
C {lab_pin.sym} 4320 400 0 1 {name=ld14 sig_type=std_logic lab=rd14}
C {lab_pin.sym} 4640 400 0 1 {name=ld15 sig_type=std_logic lab=rd15}
C {lab_pin.sym} 4960 400 0 1 {name=ld16 sig_type=std_logic lab=rd16}
C {nand2_0p42_0p42.sym} -2100 -400 0 0 {name=x_boost}
C {inv_0p65_1.sym} -1980 -400 0 0 {name=x_boost_on}
C {inv_2_4.sym} -1860 -400 0 0 {name=x_boost_off}
C {lab_pin.sym} -2140 -440 0 0 {name=lb1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2140 -360 0 0 {name=lb2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2180 -410 0 0 {name=lb3 sig_type=std_logic lab=wr16_buf}
C {inv_0p42_0p84.sym} 4900 -300 0 0 {name=x_wr16_n}
C {inv_0p65_1.sym} 5020 -300 0 0 {name=x_wr16_buf}
C {lab_pin.sym} 4860 -340 0 0 {name=lw1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4860 -260 0 0 {name=lw2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 -300 0 0 {name=lw3 sig_type=std_logic lab=wr16}
C {lab_wire.sym} 4960 -300 0 0 {name=lw4 sig_type=std_logic lab=wr16_n}
C {lab_pin.sym} 5100 -300 0 1 {name=lw5 sig_type=std_logic lab=wr16_buf}
C {lab_pin.sym} -2180 -390 0 0 {name=lb4 sig_type=std_logic lab=in_on}
C {lab_wire.sym} -2040 -400 0 0 {name=lb5 sig_type=std_logic lab=boost_n}
C {lab_wire.sym} -1920 -400 0 0 {name=lb6 sig_type=std_logic lab=boost_on}
C {lab_pin.sym} -1780 -400 0 1 {name=lb7 sig_type=std_logic lab=boost_off}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -2120 -230 0 0 {name=MBC L=0.5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1960 -230 0 0 {name=MBT L=0.5 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1800 -230 0 0 {name=CB model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -2120 -50 0 0 {name=MBG L=0.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -1960 -50 0 0 {name=MBS L=0.5 W=100 nf=1 mult=1 ad=29 pd=200.58 as=29 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1820 -50 0 0 {name=MBV L=0.5 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1680 -50 0 0 {name=MBL L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1560 -50 0 0 {name=MBN L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1440 -50 0 0 {name=MBP L=0.35 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -2100 -180 0 1 {name=lb8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2000 -230 0 0 {name=lb9 sig_type=std_logic lab=boost_off}
C {lab_pin.sym} -2160 -50 0 0 {name=lb10 sig_type=std_logic lab=boost_off}
C {lab_pin.sym} -2100 0 0 1 {name=lb11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2080 -50 0 1 {name=lb12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1940 -100 0 1 {name=lb13 sig_type=std_logic lab=top}
C {lab_pin.sym} -1940 0 0 1 {name=lb14 sig_type=std_logic lab=vin}
C {lab_pin.sym} -1920 -50 0 1 {name=lb15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1800 0 0 1 {name=lb16 sig_type=std_logic lab=vin}
C {lab_pin.sym} -1780 -50 0 1 {name=lb17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1720 -50 0 0 {name=lb18 sig_type=std_logic lab=boost_off}
C {lab_pin.sym} -1660 0 0 1 {name=lb19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1640 -50 0 1 {name=lb20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1600 -50 0 0 {name=lb21 sig_type=std_logic lab=boost_on}
C {lab_pin.sym} -1540 0 0 1 {name=lb22 sig_type=std_logic lab=vin}
C {lab_pin.sym} -1520 -50 0 1 {name=lb23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1420 -100 0 1 {name=lb24 sig_type=std_logic lab=vin}
C {lab_pin.sym} -1420 0 0 1 {name=lb25 sig_type=std_logic lab=boot_low}
C {lab_pin.sym} -1480 -50 0 0 {name=lb26 sig_type=std_logic lab=boost_off}
C {lab_pin.sym} -1400 -50 0 1 {name=lb27 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -2000 -280 0 0 {name=lb28 sig_type=std_logic lab=boot}
C {lab_wire.sym} -2040 -140 0 0 {name=lb29 sig_type=std_logic lab=gate}
C {lab_wire.sym} -1740 -110 0 0 {name=lb30 sig_type=std_logic lab=boot_low}
