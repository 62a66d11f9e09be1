v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_chain} -1220 -330 0 0 0.6 0.6 {}
T {turn the rising edge of a_ref into a falling edge
Both paths pass the same polarity gate, wr_en gate, buffer and lead element,
so ref falls one lead element after a_ref rises, as wr0 does after a_in falls.} -1220 -270 0 0 0.2 0.2 {}
T {same gates and buffers
for a_in and a_ref} -1180 -150 0 0 0.15 0.15 {}
T {gate with wr_en} -930 -120 0 0 0.15 0.15 {}
T {lead elements, 4x an element,
4 write-switch gates each} -640 -150 0 0 0.15 0.15 {}
T {sixteen elements and a dummy load element
Every counted element is driven by an element's edge, and the dummy loads wr16 like the others.} -420 -170 0 0 0.2 0.2 {}
T {dummy element
loads wr16} 2150 -130 0 0 0.15 0.15 {}
T {dummy element
on ref, as on wr16} -420 430 0 0 0.15 0.15 {}
T {match the loads of wr0 and ref
ref also drives the detector's input inverter
and a dummy element.} -80 150 0 0 0.15 0.15 {}
T {copy of the detector's
input inverter} -60 430 0 0 0.15 0.15 {}
T {metal link,
wr16 to tap} 220 290 0 0 0.15 0.15 {}
T {starving bias line
Trim and control currents are mirrors of the 10 uA master diode (nfet 2/1) in readout_amp.
The fixed base, the binary trim and the vctrl path all sink from vbp.} -1040 470 0 0 0.2 0.2 {}
T {diodes, 9x the starving device,
for bias settling in 30 ns} -1000 720 0 0 0.15 0.15 {}
T {base 3.16/1,
about 16 uA} -220 770 0 0 0.15 0.15 {}
T {binary trim, unit instances per bit} 160 640 0 0 0.15 0.15 {}
T {trim switch 1/0.15} 200 790 0 0 0.15 0.15 {}
T {LSB unit 0.47/1.55, about 1.5 uA;
code 0 is slower than 1 ns at ff, 1.62 V, 105 C
and code 15 faster at ss, 1.62 V, -40 C} 120 1010 0 0 0.15 0.15 {}
T {vctrl to current
A native device with source degeneration keeps the gain set by the resistor at every corner,
and vctrl near 0.6 V stays well above its threshold.} 2440 470 0 0 0.2 0.2 {}
T {1/1 mirror,
4x into vbp} 2440 860 0 0 0.15 0.15 {}
T {1:1 LVT mirror 2/1} 3080 590 0 0 0.15 0.15 {}
T {native 1/0.5} 3370 740 0 0 0.15 0.15 {}
T {about 200 kOhm,
sets the servo gain} 3370 830 0 0 0.15 0.15 {}
T {estimated wire load} -1040 1080 0 0 0.3 0.3 {}
N -1220 0 -1160 0 {lab=a_in}
N -1160 40 -1180 40 {lab=vss}
N -1040 0 -920 0 {lab=ain_p}
N -920 20 -960 20 {lab=wr_en}
N -840 10 -780 10 {lab=ain_n}
N -700 10 -620 10 {lab=ain_b}
N -580 70 -620 70 {lab=vc}
N -500 10 -420 10 {lab=wr0}
N -300 10 -260 10 {lab=wr1}
N -280 10 -280 40 {lab=wr1}
N -140 10 -100 10 {lab=wr2}
N -120 10 -120 40 {lab=wr2}
N 20 10 60 10 {lab=wr3}
N 40 10 40 40 {lab=wr3}
N 180 10 220 10 {lab=wr4}
N 200 10 200 40 {lab=wr4}
N 340 10 380 10 {lab=wr5}
N 360 10 360 40 {lab=wr5}
N 500 10 540 10 {lab=wr6}
N 520 10 520 40 {lab=wr6}
N 660 10 700 10 {lab=wr7}
N 680 10 680 40 {lab=wr7}
N 820 10 860 10 {lab=wr8}
N 840 10 840 40 {lab=wr8}
N 980 10 1020 10 {lab=wr9}
N 1000 10 1000 40 {lab=wr9}
N 1140 10 1180 10 {lab=wr10}
N 1160 10 1160 40 {lab=wr10}
N 1300 10 1340 10 {lab=wr11}
N 1320 10 1320 40 {lab=wr11}
N 1460 10 1500 10 {lab=wr12}
N 1480 10 1480 40 {lab=wr12}
N 1620 10 1660 10 {lab=wr13}
N 1640 10 1640 40 {lab=wr13}
N 1780 10 1820 10 {lab=wr14}
N 1800 10 1800 40 {lab=wr14}
N 1940 10 1980 10 {lab=wr15}
N 1960 10 1960 40 {lab=wr15}
N 2100 10 2140 10 {lab=wr16}
N 2120 10 2120 40 {lab=wr16}
N 2260 10 2300 10 {lab=wr_dummy}
N -580 -50 2180 -50 {lab=vbp}
N -1140 -90 2220 -90 {lab=vdd}
N -1100 -40 -1100 -90 {lab=vdd}
N -880 -30 -880 -90 {lab=vdd}
N -740 -30 -740 -90 {lab=vdd}
N -1140 110 2220 110 {lab=vss}
N -1100 80 -1100 110 {lab=vss}
N -880 50 -880 110 {lab=vss}
N -740 50 -740 110 {lab=vss}
N -1220 300 -1160 300 {lab=a_ref}
N -1160 340 -1180 340 {lab=vdd}
N -1040 300 -920 300 {lab=aref_p}
N -920 320 -960 320 {lab=wr_en}
N -840 310 -780 310 {lab=aref_n}
N -700 310 -620 310 {lab=aref_b}
N -580 370 -620 370 {lab=vc}
N -500 310 -420 310 {lab=ref}
N -460 310 -460 340 {lab=ref}
N -300 310 -260 310 {lab=ref_dummy}
N -580 250 -380 250 {lab=vbp}
N -1140 210 0 210 {lab=vdd}
N -1100 260 -1100 210 {lab=vdd}
N -880 270 -880 210 {lab=vdd}
N -740 270 -740 210 {lab=vdd}
N 0 270 0 210 {lab=vdd}
N -1140 410 0 410 {lab=vss}
N -1100 380 -1100 410 {lab=vss}
N -880 350 -880 410 {lab=vss}
N -740 350 -740 410 {lab=vss}
N 0 350 0 410 {lab=vss}
N -40 310 -80 310 {lab=wr0}
N 40 310 80 310 {lab=lead_sense}
N 200 280 200 250 {lab=wr16}
N 200 340 200 370 {lab=tap}
N -1040 560 3370 560 {lab=vdd}
N -1020 700 2820 700 {lab=vbp}
N -1040 1000 3340 1000 {lab=vss}
N -980 560 -980 610 {lab=vdd}
N -980 640 -950 640 {lab=vdd}
N -950 560 -950 640 {lab=vdd}
N -980 670 -980 700 {lab=vbp}
N -1020 640 -1020 700 {lab=vbp}
N -880 560 -880 610 {lab=vdd}
N -880 640 -850 640 {lab=vdd}
N -850 560 -850 640 {lab=vdd}
N -880 670 -880 700 {lab=vbp}
N -920 640 -920 700 {lab=vbp}
N -780 560 -780 610 {lab=vdd}
N -780 640 -750 640 {lab=vdd}
N -750 560 -750 640 {lab=vdd}
N -780 670 -780 700 {lab=vbp}
N -820 640 -820 700 {lab=vbp}
N -680 560 -680 610 {lab=vdd}
N -680 640 -650 640 {lab=vdd}
N -650 560 -650 640 {lab=vdd}
N -680 670 -680 700 {lab=vbp}
N -720 640 -720 700 {lab=vbp}
N -580 560 -580 610 {lab=vdd}
N -580 640 -550 640 {lab=vdd}
N -550 560 -550 640 {lab=vdd}
N -580 670 -580 700 {lab=vbp}
N -620 640 -620 700 {lab=vbp}
N -480 560 -480 610 {lab=vdd}
N -480 640 -450 640 {lab=vdd}
N -450 560 -450 640 {lab=vdd}
N -480 670 -480 700 {lab=vbp}
N -520 640 -520 700 {lab=vbp}
N -380 560 -380 610 {lab=vdd}
N -380 640 -350 640 {lab=vdd}
N -350 560 -350 640 {lab=vdd}
N -380 670 -380 700 {lab=vbp}
N -420 640 -420 700 {lab=vbp}
N -280 560 -280 610 {lab=vdd}
N -280 640 -250 640 {lab=vdd}
N -250 560 -250 640 {lab=vdd}
N -280 670 -280 700 {lab=vbp}
N -320 640 -320 700 {lab=vbp}
N -180 560 -180 610 {lab=vdd}
N -180 640 -150 640 {lab=vdd}
N -150 560 -150 640 {lab=vdd}
N -180 670 -180 700 {lab=vbp}
N -220 640 -220 700 {lab=vbp}
N -40 700 -40 730 {lab=vbp}
N -40 790 -40 1000 {lab=vss}
N -40 760 -20 760 {lab=vss}
N -80 760 -80 950 {lab=nbias}
N -120 950 2180 950 {lab=nbias}
N 180 700 180 730 {lab=vbp}
N 180 760 200 760 {lab=vss}
N 140 760 100 760 {lab=trim0}
N 180 790 180 850 {lab=trim_src0}
N 180 910 180 1000 {lab=vss}
N 180 880 200 880 {lab=vss}
N 140 880 140 950 {lab=nbias}
N 420 700 420 730 {lab=vbp}
N 420 760 440 760 {lab=vss}
N 380 760 340 760 {lab=trim1}
N 420 790 420 820 {lab=trim_src1}
N 420 820 540 820 {lab=trim_src1}
N 420 820 420 850 {lab=trim_src1}
N 540 820 540 850 {lab=trim_src1}
N 420 910 420 1000 {lab=vss}
N 540 910 540 1000 {lab=vss}
N 420 880 440 880 {lab=vss}
N 540 880 560 880 {lab=vss}
N 380 880 380 950 {lab=nbias}
N 500 880 500 950 {lab=nbias}
N 780 700 780 730 {lab=vbp}
N 780 760 800 760 {lab=vss}
N 740 760 700 760 {lab=trim2}
N 780 790 780 820 {lab=trim_src2}
N 780 820 1140 820 {lab=trim_src2}
N 780 820 780 850 {lab=trim_src2}
N 900 820 900 850 {lab=trim_src2}
N 1020 820 1020 850 {lab=trim_src2}
N 1140 820 1140 850 {lab=trim_src2}
N 780 910 780 1000 {lab=vss}
N 900 910 900 1000 {lab=vss}
N 1020 910 1020 1000 {lab=vss}
N 1140 910 1140 1000 {lab=vss}
N 780 880 800 880 {lab=vss}
N 900 880 920 880 {lab=vss}
N 1020 880 1040 880 {lab=vss}
N 1140 880 1160 880 {lab=vss}
N 740 880 740 950 {lab=nbias}
N 860 880 860 950 {lab=nbias}
N 980 880 980 950 {lab=nbias}
N 1100 880 1100 950 {lab=nbias}
N 1380 700 1380 730 {lab=vbp}
N 1380 760 1400 760 {lab=vss}
N 1340 760 1300 760 {lab=trim3}
N 1380 790 1380 820 {lab=trim_src3}
N 1380 820 2220 820 {lab=trim_src3}
N 1380 820 1380 850 {lab=trim_src3}
N 1500 820 1500 850 {lab=trim_src3}
N 1620 820 1620 850 {lab=trim_src3}
N 1740 820 1740 850 {lab=trim_src3}
N 1860 820 1860 850 {lab=trim_src3}
N 1980 820 1980 850 {lab=trim_src3}
N 2100 820 2100 850 {lab=trim_src3}
N 2220 820 2220 850 {lab=trim_src3}
N 1380 910 1380 1000 {lab=vss}
N 1500 910 1500 1000 {lab=vss}
N 1620 910 1620 1000 {lab=vss}
N 1740 910 1740 1000 {lab=vss}
N 1860 910 1860 1000 {lab=vss}
N 1980 910 1980 1000 {lab=vss}
N 2100 910 2100 1000 {lab=vss}
N 2220 910 2220 1000 {lab=vss}
N 1380 880 1400 880 {lab=vss}
N 1500 880 1520 880 {lab=vss}
N 1620 880 1640 880 {lab=vss}
N 1740 880 1760 880 {lab=vss}
N 1860 880 1880 880 {lab=vss}
N 1980 880 2000 880 {lab=vss}
N 2100 880 2120 880 {lab=vss}
N 2220 880 2240 880 {lab=vss}
N 1340 880 1340 950 {lab=nbias}
N 1460 880 1460 950 {lab=nbias}
N 1580 880 1580 950 {lab=nbias}
N 1700 880 1700 950 {lab=nbias}
N 1820 880 1820 950 {lab=nbias}
N 1940 880 1940 950 {lab=nbias}
N 2060 880 2060 950 {lab=nbias}
N 2180 880 2180 950 {lab=nbias}
N 2460 700 2460 730 {lab=vbp}
N 2580 700 2580 730 {lab=vbp}
N 2700 700 2700 730 {lab=vbp}
N 2820 700 2820 730 {lab=vbp}
N 2460 790 2460 1000 {lab=vss}
N 2580 790 2580 1000 {lab=vss}
N 2700 790 2700 1000 {lab=vss}
N 2820 790 2820 1000 {lab=vss}
N 2460 760 2480 760 {lab=vss}
N 2580 760 2600 760 {lab=vss}
N 2700 760 2720 760 {lab=vss}
N 2820 760 2840 760 {lab=vss}
N 2420 760 2420 830 {lab=nv}
N 2540 760 2540 830 {lab=nv}
N 2660 760 2660 830 {lab=nv}
N 2780 760 2780 830 {lab=nv}
N 2420 830 2960 830 {lab=nv}
N 2960 760 2960 830 {lab=nv}
N 2960 760 2960 700 {lab=nv}
N 2960 700 3000 700 {lab=nv}
N 3000 650 3000 730 {lab=nv}
N 3000 790 3000 1000 {lab=vss}
N 3000 760 3020 760 {lab=vss}
N 3000 560 3000 590 {lab=vdd}
N 3000 620 2970 620 {lab=vdd}
N 2970 560 2970 620 {lab=vdd}
N 3040 620 3300 620 {lab=pv}
N 3260 620 3260 680 {lab=pv}
N 3260 680 3340 680 {lab=pv}
N 3340 650 3340 730 {lab=pv}
N 3340 560 3340 590 {lab=vdd}
N 3340 620 3370 620 {lab=vdd}
N 3370 560 3370 620 {lab=vdd}
N 3300 760 3200 760 {lab=vctrl}
N 3340 760 3360 760 {lab=vss}
N 3340 790 3340 820 {lab=vsrc}
N 3340 880 3340 1000 {lab=vss}
N 3320 850 3300 850 {lab=vss}
N 3300 850 3300 1000 {lab=vss}
N -1040 1230 840 1230 {lab=vss}
N -1000 1150 -1000 1170 {lab=vbp}
N -920 1150 -920 1170 {lab=ain_b}
N -840 1150 -840 1170 {lab=aref_b}
N -760 1150 -760 1170 {lab=wr0}
N -680 1150 -680 1170 {lab=ref}
N -600 1150 -600 1170 {lab=nbias}
N -520 1150 -520 1170 {lab=vctrl}
N -440 1150 -440 1170 {lab=nv}
N -360 1150 -360 1170 {lab=wr1}
N -280 1150 -280 1170 {lab=wr2}
N -200 1150 -200 1170 {lab=wr3}
N -120 1150 -120 1170 {lab=wr4}
N -40 1150 -40 1170 {lab=wr5}
N 40 1150 40 1170 {lab=wr6}
N 120 1150 120 1170 {lab=wr7}
N 200 1150 200 1170 {lab=wr8}
N 280 1150 280 1170 {lab=wr9}
N 360 1150 360 1170 {lab=wr10}
N 440 1150 440 1170 {lab=wr11}
N 520 1150 520 1170 {lab=wr12}
N 600 1150 600 1170 {lab=wr13}
N 680 1150 680 1170 {lab=wr14}
N 760 1150 760 1170 {lab=wr15}
N 840 1150 840 1170 {lab=wr16}
C {ipin.sym} -1220 0 0 0 {name=p1 lab=a_in}
C {ipin.sym} -1220 300 0 0 {name=p2 lab=a_ref}
C {ipin.sym} -960 20 0 0 {name=p3 lab=wr_en}
C {ipin.sym} 3200 760 0 0 {name=p4 lab=vctrl}
C {ipin.sym} 100 760 0 0 {name=p5 lab=trim0}
C {ipin.sym} 340 760 0 0 {name=p6 lab=trim1}
C {ipin.sym} 700 760 0 0 {name=p7 lab=trim2}
C {ipin.sym} 1300 760 0 0 {name=p8 lab=trim3}
C {ipin.sym} -120 950 0 0 {name=p9 lab=nbias}
C {ipin.sym} -620 70 0 0 {name=p10 lab=vc}
C {opin.sym} -280 40 1 0 {name=p11 lab=wr1}
C {opin.sym} -120 40 1 0 {name=p12 lab=wr2}
C {opin.sym} 40 40 1 0 {name=p13 lab=wr3}
C {opin.sym} 200 40 1 0 {name=p14 lab=wr4}
C {opin.sym} 360 40 1 0 {name=p15 lab=wr5}
C {opin.sym} 520 40 1 0 {name=p16 lab=wr6}
C {opin.sym} 680 40 1 0 {name=p17 lab=wr7}
C {opin.sym} 840 40 1 0 {name=p18 lab=wr8}
C {opin.sym} 1000 40 1 0 {name=p19 lab=wr9}
C {opin.sym} 1160 40 1 0 {name=p20 lab=wr10}
C {opin.sym} 1320 40 1 0 {name=p21 lab=wr11}
C {opin.sym} 1480 40 1 0 {name=p22 lab=wr12}
C {opin.sym} 1640 40 1 0 {name=p23 lab=wr13}
C {opin.sym} 1800 40 1 0 {name=p24 lab=wr14}
C {opin.sym} 1960 40 1 0 {name=p25 lab=wr15}
C {opin.sym} 2120 40 1 0 {name=p26 lab=wr16}
C {opin.sym} 200 370 1 0 {name=p27 lab=tap}
C {opin.sym} -460 340 1 0 {name=p28 lab=ref}
C {iopin.sym} -1140 -90 2 0 {name=p29 lab=vdd}
C {iopin.sym} -1140 110 2 0 {name=p30 lab=vss}
C {polarity.sym} -1100 20 0 0 {name=x_pin}
C {nand2_0p84_0p84.sym} -880 10 0 0 {name=x_gin}
C {inv_1p5_3.sym} -740 10 0 0 {name=x_bin}
C {lead_element.sym} -560 10 0 0 {name=x_lin}
C {chain_element.sym} -360 10 0 0 {name=x_el1}
C {chain_element.sym} -200 10 0 0 {name=x_el2}
C {chain_element.sym} -40 10 0 0 {name=x_el3}
C {chain_element.sym} 120 10 0 0 {name=x_el4}
C {chain_element.sym} 280 10 0 0 {name=x_el5}
C {chain_element.sym} 440 10 0 0 {name=x_el6}
C {chain_element.sym} 600 10 0 0 {name=x_el7}
C {chain_element.sym} 760 10 0 0 {name=x_el8}
C {chain_element.sym} 920 10 0 0 {name=x_el9}
C {chain_element.sym} 1080 10 0 0 {name=x_el10}
C {chain_element.sym} 1240 10 0 0 {name=x_el11}
C {chain_element.sym} 1400 10 0 0 {name=x_el12}
C {chain_element.sym} 1560 10 0 0 {name=x_el13}
C {chain_element.sym} 1720 10 0 0 {name=x_el14}
C {chain_element.sym} 1880 10 0 0 {name=x_el15}
C {chain_element.sym} 2040 10 0 0 {name=x_el16}
C {chain_element.sym} 2200 10 0 0 {name=x_el17}
C {lab_pin.sym} -1180 40 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} -980 0 0 0 {name=l2 sig_type=std_logic lab=ain_p}
C {lab_wire.sym} -810 10 0 0 {name=l3 sig_type=std_logic lab=ain_n}
C {lab_wire.sym} -660 10 0 0 {name=l4 sig_type=std_logic lab=ain_b}
C {lab_wire.sym} -460 10 0 0 {name=l5 sig_type=std_logic lab=wr0}
C {lab_wire.sym} -480 -50 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2300 10 0 1 {name=l7 sig_type=std_logic lab=wr_dummy}
C {polarity.sym} -1100 320 0 0 {name=x_pref}
C {nand2_0p84_0p84.sym} -880 310 0 0 {name=x_gref}
C {inv_1p5_3.sym} -740 310 0 0 {name=x_bref}
C {lead_element.sym} -560 310 0 0 {name=x_lref}
C {chain_element.sym} -360 310 0 0 {name=x_el18}
C {inv_0p42_1p26.sym} 0 310 0 0 {name=x_lsense}
C {sky130_fd_pr/res_generic_m1.sym} 200 310 0 0 {name=R_tap W=0.5 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} -1180 340 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -980 300 0 0 {name=l9 sig_type=std_logic lab=aref_p}
C {lab_pin.sym} -960 320 0 0 {name=l10 sig_type=std_logic lab=wr_en}
C {lab_wire.sym} -810 310 0 0 {name=l11 sig_type=std_logic lab=aref_n}
C {lab_wire.sym} -660 310 0 0 {name=l12 sig_type=std_logic lab=aref_b}
C {lab_pin.sym} -620 370 0 0 {name=l13 sig_type=std_logic lab=vc}
C {lab_wire.sym} -480 250 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -260 310 0 1 {name=l15 sig_type=std_logic lab=ref_dummy}
C {lab_pin.sym} -1140 210 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1140 410 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 310 0 0 {name=l18 sig_type=std_logic lab=wr0}
C {lab_pin.sym} 80 310 0 1 {name=l19 sig_type=std_logic lab=lead_sense}
C {lab_pin.sym} 200 250 3 0 {name=l20 sig_type=std_logic lab=wr16}
C {lab_pin.sym} -1040 560 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1040 1000 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_wire.sym} -120 700 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 640 0 0 {name=MPD0 L=3 W=2 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 640 0 0 {name=MPD1 L=3 W=2 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 640 0 0 {name=MPD2 L=3 W=2 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 640 0 0 {name=MPD3 L=3 W=2 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 640 0 0 {name=MPD4 L=3 W=2 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 640 0 0 {name=MPD5 L=3 W=2 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 640 0 0 {name=MPD6 L=3 W=2 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 640 0 0 {name=MPD7 L=3 W=2 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 640 0 0 {name=MPD8 L=3 W=2 nf=2 mult=1 ad=0.29 pd=2.58 as=0.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -60 760 0 0 {name=MNB L=1 W=3.16 nf=1 mult=1 ad=0.9164 pd=6.9 as=0.9164 ps=6.9 nrd=0.09177 nrs=0.09177 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 760 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 760 0 0 {name=MNS0 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 880 0 0 {name=MNT0_0 L=1.55 W=0.47 nf=1 mult=1 ad=0.1363 pd=1.52 as=0.1363 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 760 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 880 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} 180 820 3 0 {name=l27 sig_type=std_logic lab=trim_src0}
C {sky130_fd_pr/nfet_01v8.sym} 400 760 0 0 {name=MNS1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 880 0 0 {name=MNT1_0 L=1.55 W=0.47 nf=1 mult=1 ad=0.1363 pd=1.52 as=0.1363 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=MNT1_1 L=1.55 W=0.47 nf=1 mult=1 ad=0.1363 pd=1.52 as=0.1363 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 760 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 880 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 880 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_wire.sym} 480 820 0 0 {name=l31 sig_type=std_logic lab=trim_src1}
C {sky130_fd_pr/nfet_01v8.sym} 760 760 0 0 {name=MNS2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 880 0 0 {name=MNT2_0 L=1.55 W=0.47 nf=1 mult=1 ad=0.1363 pd=1.52 as=0.1363 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 880 0 0 {name=MNT2_1 L=1.55 W=0.47 nf=1 mult=1 ad=0.1363 pd=1.52 as=0.1363 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 880 0 0 {name=MNT2_2 L=1.55 W=0.47 nf=1 mult=1 ad=0.1363 pd=1.52 as=0.1363 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 880 0 0 {name=MNT2_3 L=1.55 W=0.47 nf=1 mult=1 ad=0.1363 pd=1.52 as=0.1363 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 760 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 880 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 880 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 880 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 880 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} 960 820 0 0 {name=l37 sig_type=std_logic lab=trim_src2}
C {sky130_fd_pr/nfet_01v8.sym} 1360 760 0 0 {name=MNS3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 880 0 0 {name=MNT3_0 L=1.55 W=0.47 nf=1 mult=1 ad=0.1363 pd=1.52 as=0.1363 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 880 0 0 {name=MNT3_1 L=1.55 W=0.47 nf=1 mult=1 ad=0.1363 pd=1.52 as=0.1363 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=MNT3_2 L=1.55 W=0.47 nf=1 mult=1 ad=0.1363 pd=1.52 as=0.1363 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 880 0 0 {name=MNT3_3 L=1.55 W=0.47 nf=1 mult=1 ad=0.1363 pd=1.52 as=0.1363 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 880 0 0 {name=MNT3_4 L=1.55 W=0.47 nf=1 mult=1 ad=0.1363 pd=1.52 as=0.1363 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 880 0 0 {name=MNT3_5 L=1.55 W=0.47 nf=1 mult=1 ad=0.1363 pd=1.52 as=0.1363 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 880 0 0 {name=MNT3_6 L=1.55 W=0.47 nf=1 mult=1 ad=0.1363 pd=1.52 as=0.1363 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 880 0 0 {name=MNT3_7 L=1.55 W=0.47 nf=1 mult=1 ad=0.1363 pd=1.52 as=0.1363 ps=1.52 nrd=0.617 nrs=0.617 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 760 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 880 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 880 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 880 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 880 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 880 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 880 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 880 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2240 880 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1800 820 0 0 {name=l47 sig_type=std_logic lab=trim_src3}
C {sky130_fd_pr/nfet_01v8.sym} 2440 760 0 0 {name=MNV1 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 760 0 0 {name=MNV2 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2680 760 0 0 {name=MNV3 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 760 0 0 {name=MNV4 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 760 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2600 760 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 760 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2840 760 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2880 830 0 0 {name=l52 sig_type=std_logic lab=nv}
C {sky130_fd_pr/nfet_01v8.sym} 2980 760 0 0 {name=MNV0 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 760 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3020 620 0 1 {name=MPV1 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3320 620 0 0 {name=MPV0 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 3150 620 0 0 {name=l54 sig_type=std_logic lab=pv}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3320 760 0 0 {name=MNV L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3360 760 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3340 850 0 0 {name=RV L=215 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {lab_wire.sym} 3340 805 3 0 {name=l56 sig_type=std_logic lab=vsrc}
C {capa.sym} -1000 1200 0 0 {name=Cw_vbp value=20f m=1}
C {capa.sym} -920 1200 0 0 {name=Cw_ain_b value=3f m=1}
C {capa.sym} -840 1200 0 0 {name=Cw_aref_b value=3f m=1}
C {capa.sym} -760 1200 0 0 {name=Cw_wr0 value=20f m=1}
C {capa.sym} -680 1200 0 0 {name=Cw_ref value=20f m=1}
C {capa.sym} -600 1200 0 0 {name=Cw_nbias value=10f m=1}
C {capa.sym} -520 1200 0 0 {name=Cw_vctrl value=5f m=1}
C {capa.sym} -440 1200 0 0 {name=Cw_nv value=3f m=1}
C {capa.sym} -360 1200 0 0 {name=Cw_wr1 value=2f m=1}
C {capa.sym} -280 1200 0 0 {name=Cw_wr2 value=2f m=1}
C {capa.sym} -200 1200 0 0 {name=Cw_wr3 value=2f m=1}
C {capa.sym} -120 1200 0 0 {name=Cw_wr4 value=2f m=1}
C {capa.sym} -40 1200 0 0 {name=Cw_wr5 value=2f m=1}
C {capa.sym} 40 1200 0 0 {name=Cw_wr6 value=2f m=1}
C {capa.sym} 120 1200 0 0 {name=Cw_wr7 value=2f m=1}
C {capa.sym} 200 1200 0 0 {name=Cw_wr8 value=2f m=1}
C {capa.sym} 280 1200 0 0 {name=Cw_wr9 value=2f m=1}
C {capa.sym} 360 1200 0 0 {name=Cw_wr10 value=2f m=1}
C {capa.sym} 440 1200 0 0 {name=Cw_wr11 value=2f m=1}
C {capa.sym} 520 1200 0 0 {name=Cw_wr12 value=2f m=1}
C {capa.sym} 600 1200 0 0 {name=Cw_wr13 value=2f m=1}
C {capa.sym} 680 1200 0 0 {name=Cw_wr14 value=2f m=1}
C {capa.sym} 760 1200 0 0 {name=Cw_wr15 value=2f m=1}
C {capa.sym} 840 1200 0 0 {name=Cw_wr16 value=2f m=1}
C {lab_pin.sym} -1040 1230 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1000 1150 3 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -920 1150 3 0 {name=l59 sig_type=std_logic lab=ain_b}
C {lab_pin.sym} -840 1150 3 0 {name=l60 sig_type=std_logic lab=aref_b}
C {lab_pin.sym} -760 1150 3 0 {name=l61 sig_type=std_logic lab=wr0}
C {lab_pin.sym} -680 1150 3 0 {name=l62 sig_type=std_logic lab=ref}
C {lab_pin.sym} -600 1150 3 0 {name=l63 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -520 1150 3 0 {name=l64 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -440 1150 3 0 {name=l65 sig_type=std_logic lab=nv}
C {lab_pin.sym} -360 1150 3 0 {name=l66 sig_type=std_logic lab=wr1}
C {lab_pin.sym} -280 1150 3 0 {name=l67 sig_type=std_logic lab=wr2}
C {lab_pin.sym} -200 1150 3 0 {name=l68 sig_type=std_logic lab=wr3}
C {lab_pin.sym} -120 1150 3 0 {name=l69 sig_type=std_logic lab=wr4}
C {lab_pin.sym} -40 1150 3 0 {name=l70 sig_type=std_logic lab=wr5}
C {lab_pin.sym} 40 1150 3 0 {name=l71 sig_type=std_logic lab=wr6}
C {lab_pin.sym} 120 1150 3 0 {name=l72 sig_type=std_logic lab=wr7}
C {lab_pin.sym} 200 1150 3 0 {name=l73 sig_type=std_logic lab=wr8}
C {lab_pin.sym} 280 1150 3 0 {name=l74 sig_type=std_logic lab=wr9}
C {lab_pin.sym} 360 1150 3 0 {name=l75 sig_type=std_logic lab=wr10}
C {lab_pin.sym} 440 1150 3 0 {name=l76 sig_type=std_logic lab=wr11}
C {lab_pin.sym} 520 1150 3 0 {name=l77 sig_type=std_logic lab=wr12}
C {lab_pin.sym} 600 1150 3 0 {name=l78 sig_type=std_logic lab=wr13}
C {lab_pin.sym} 680 1150 3 0 {name=l79 sig_type=std_logic lab=wr14}
C {lab_pin.sym} 760 1150 3 0 {name=l80 sig_type=std_logic lab=wr15}
C {lab_pin.sym} 840 1150 3 0 {name=l81 sig_type=std_logic lab=wr16}
