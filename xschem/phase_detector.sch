v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_detector} -120 -460 0 0 0.6 0.6 {}
T {clear the edge latches from the leading edge of a_in
The latches clear four stages after clr, which leaves a window to note an incomplete pair.} -120 -130 0 0 0.2 0.2 {}
T {latch the falling edges of tap and ref} -120 95 0 0 0.3 0.3 {}
T {same inverter on tap and ref} -30 250 0 0 0.15 0.15 {}
T {flag the earlier edge, first of the two latches wins} -120 295 0 0 0.3 0.3 {}
T {mutex} -20 450 0 0 0.15 0.15 {}
T {time out each latch about 3 ns after it sets} -120 500 0 0 0.3 0.3 {}
T {bound, recharged while
the latch is clear} 120 595 0 0 0.15 0.15 {}
T {about 4 uA into 2x2 um} 40 950 0 0 0.15 0.15 {}
T {mark a pair whose first edge timed out, so it is never shared} -120 990 0 0 0.3 0.3 {}
T {end both pump pulses a fixed overlap after the second edge, or at the bound} -120 1345 0 0 0.3 0.3 {}
T {up while ref has come and tap has not} 700 1505 0 0 0.15 0.15 {}
T {share onto C_s after a complete pair} -120 1530 0 0 0.3 0.3 {}
T {clear the late mark only once share_d3 has fallen
Clearing it with the edge latches would let share pulse on for the delay of the share chain.} 700 1675 0 0 0.2 0.2 {}
T {note an incomplete pair at clr, restore C_p until the next edge
dirty_set lasts from clr to clr_late, while the edge latches still hold the last pair.} -120 1745 0 0 0.2 0.2 {}
T {restore C_p to vb while a_in is high, then to the follower
The follower then slews at most the span of vctrl about vb, which keeps its kick on vctrl small.} -120 1950 0 0 0.2 0.2 {}
T {estimated wire load} -120 2150 0 0 0.3 0.3 {}
T {mirror the pump currents from nbias and steer them
Steering keeps both sources' drains near vctrl, so no stored charge lands on C_p when they switch.
Each steering switch is a transmission gate, so up and dn turn on and off at the same points of
their gate edges. A PMOS alone on up, with its source near vctrl, conducted for a shorter time
than the NMOS on dn, which put the servo about 100 ps off at tt.} 1700 -330 0 0 0.2 0.2 {}
T {2.5 uA into the PMOS diode} 1820 120 0 0 0.15 0.15 {}
T {8 units, I_cp about 20 uA} 1900 -30 0 0 0.15 0.15 {}
T {units of about 2.5 uA from the 10 uA master diode (nfet 2/1)} 1900 800 0 0 0.15 0.15 {}
T {switch the pump capacitor} 2860 -20 0 0 0.3 0.3 {}
T {restore C_p after an incomplete
pair, first to vb} 2660 120 0 0 0.15 0.15 {}
T {S2, share after both edges} 3150 400 0 0 0.15 0.15 {}
T {precharge vctrl to vb} 3300 15 0 0 0.15 0.15 {}
T {C_p about 35 fF} 2700 370 0 0 0.15 0.15 {}
T {C_s about 4 C_p, so a restore
offset reaches vctrl divided by 5} 3420 390 0 0 0.15 0.15 {}
T {take the idle pump currents in the dump follower
It absorbs the difference of the two steered currents,
so its tail is several times that difference.} 1700 880 0 0 0.2 0.2 {}
T {copy vctrl onto C_p with the restoring follower
It carries no pump current.} 2600 900 0 0 0.2 0.2 {}
T {dump follower tail 15 uA} 1760 1500 0 0 0.15 0.15 {}
T {restoring follower tail 7.5 uA} 2660 1500 0 0 0.15 0.15 {}
N -120 -40 600 -40 {lab=vdd}
N -120 40 600 40 {lab=vss}
N -80 0 -40 0 {lab=a_in}
N 40 0 80 0 {lab=clr_b}
N 160 0 200 0 {lab=clr}
N 280 0 320 0 {lab=clr_s1}
N 400 0 440 0 {lab=clr_s2}
N 520 0 560 0 {lab=clr_s3}
N 640 0 680 0 {lab=clr_late}
N -40 160 440 160 {lab=vdd}
N -40 240 440 240 {lab=vss}
N -80 200 -40 200 {lab=tap}
N 40 200 100 200 {lab=tap_n}
N 100 200 100 190 {lab=tap_n}
N 100 190 160 190 {lab=tap_n}
N 140 210 160 210 {lab=tap_q}
N 240 200 260 200 {lab=tap_qb}
N 260 200 260 210 {lab=tap_qb}
N 260 210 400 210 {lab=tap_qb}
N 380 190 400 190 {lab=clr_late}
N 480 200 500 200 {lab=tap_q}
N 660 160 1180 160 {lab=vdd}
N 660 240 1180 240 {lab=vss}
N 620 200 660 200 {lab=ref}
N 740 200 800 200 {lab=ref_n}
N 800 200 800 190 {lab=ref_n}
N 800 190 860 190 {lab=ref_n}
N 840 210 860 210 {lab=ref_q}
N 940 200 960 200 {lab=ref_qb}
N 960 200 960 210 {lab=ref_qb}
N 960 210 1100 210 {lab=ref_qb}
N 1080 190 1100 190 {lab=clr_late}
N 1180 200 1220 200 {lab=ref_q}
N -40 360 560 360 {lab=vdd}
N -40 440 560 440 {lab=vss}
N -60 390 -40 390 {lab=tap_q}
N -60 410 -40 410 {lab=mutex_b}
N 40 400 100 400 {lab=mutex_a}
N 100 400 100 410 {lab=mutex_a}
N 100 410 160 410 {lab=mutex_a}
N 140 390 160 390 {lab=ref_q}
N 240 400 280 400 {lab=mutex_b}
N 500 400 520 400 {lab=mutex_a}
N 600 400 640 400 {lab=early}
N -20 580 500 580 {lab=vdd}
N -20 940 500 940 {lab=vss}
N 60 580 60 610 {lab=vdd}
N 60 640 80 640 {lab=vdd}
N 80 640 80 580 {lab=vdd}
N 20 640 20 760 {lab=tap_q}
N -20 700 20 700 {lab=tap_q}
N 60 670 60 730 {lab=tap_timer}
N 60 700 220 700 {lab=tap_timer}
N 220 700 280 700 {lab=tap_timer}
N 60 760 80 760 {lab=vss}
N 80 760 80 940 {lab=vss}
N 60 880 80 880 {lab=vss}
N 60 790 60 850 {lab=tap_sink}
N 60 910 60 940 {lab=vss}
N 20 880 -20 880 {lab=nbias}
N 220 760 220 940 {lab=vss}
N 320 580 320 660 {lab=vdd}
N 320 740 320 940 {lab=vss}
N 480 580 480 660 {lab=vdd}
N 480 740 480 940 {lab=vss}
N 360 700 440 700 {lab=tap_expired}
N 520 700 560 700 {lab=tap_live}
N 680 580 1200 580 {lab=vdd}
N 680 940 1200 940 {lab=vss}
N 760 580 760 610 {lab=vdd}
N 760 640 780 640 {lab=vdd}
N 780 640 780 580 {lab=vdd}
N 720 640 720 760 {lab=ref_q}
N 680 700 720 700 {lab=ref_q}
N 760 670 760 730 {lab=ref_timer}
N 760 700 920 700 {lab=ref_timer}
N 920 700 980 700 {lab=ref_timer}
N 760 760 780 760 {lab=vss}
N 780 760 780 940 {lab=vss}
N 760 880 780 880 {lab=vss}
N 760 790 760 850 {lab=ref_sink}
N 760 910 760 940 {lab=vss}
N 720 880 680 880 {lab=nbias}
N 920 760 920 940 {lab=vss}
N 1020 580 1020 660 {lab=vdd}
N 1020 740 1020 940 {lab=vss}
N 1180 580 1180 660 {lab=vdd}
N 1180 740 1180 940 {lab=vss}
N 1060 700 1140 700 {lab=ref_expired}
N 1220 700 1260 700 {lab=ref_live}
N -60 1090 -40 1090 {lab=tap_expired}
N -60 1110 -40 1110 {lab=ref_qb}
N -60 1250 -40 1250 {lab=ref_expired}
N -60 1270 -40 1270 {lab=tap_qb}
N 40 1100 80 1100 {lab=late_tap_b}
N 80 1100 80 1170 {lab=late_tap_b}
N 80 1170 120 1170 {lab=late_tap_b}
N 40 1260 80 1260 {lab=late_ref_b}
N 80 1260 80 1190 {lab=late_ref_b}
N 80 1190 120 1190 {lab=late_ref_b}
N 200 1180 240 1180 {lab=late_set}
N 240 1180 240 1170 {lab=late_set}
N 240 1170 300 1170 {lab=late_set}
N 280 1190 300 1190 {lab=late}
N 380 1180 420 1180 {lab=late_b}
N 420 1180 420 1190 {lab=late_b}
N 420 1190 480 1190 {lab=late_b}
N 460 1170 480 1170 {lab=late_clr}
N 560 1180 600 1180 {lab=late}
N 160 1140 520 1140 {lab=vdd}
N 160 1220 520 1220 {lab=vss}
N -40 1400 480 1400 {lab=vdd}
N -40 1480 480 1480 {lab=vss}
N -60 1430 -40 1430 {lab=tap_q}
N -60 1450 -40 1450 {lab=ref_q}
N 40 1440 80 1440 {lab=both_b}
N 160 1440 200 1440 {lab=both_d1}
N 280 1440 320 1440 {lab=both_d2}
N 400 1440 440 1440 {lab=both_d3}
N 520 1440 560 1440 {lab=stop_b}
N 700 1410 720 1410 {lab=ref_q}
N 700 1430 720 1430 {lab=ref_live}
N 700 1450 720 1450 {lab=stop_b}
N 700 1470 720 1470 {lab=cp_en}
N 810 1440 860 1440 {lab=up_b}
N 940 1440 980 1440 {lab=up}
N 1060 1410 1080 1410 {lab=tap_q}
N 1060 1430 1080 1430 {lab=tap_live}
N 1060 1450 1080 1450 {lab=stop_b}
N 1060 1470 1080 1470 {lab=cp_en}
N 1170 1440 1220 1440 {lab=dn_b}
N 1300 1440 1340 1440 {lab=dn}
N 760 1390 1300 1390 {lab=vdd}
N 760 1490 1300 1490 {lab=vss}
N 900 1390 900 1400 {lab=vdd}
N 900 1480 900 1490 {lab=vss}
N 1260 1390 1260 1400 {lab=vdd}
N 1260 1480 1260 1490 {lab=vss}
N -40 1580 840 1580 {lab=vdd}
N -40 1660 840 1660 {lab=vss}
N -60 1620 -40 1620 {lab=stop_b}
N 40 1620 80 1620 {lab=share_d1}
N 160 1620 200 1620 {lab=share_d2}
N 280 1620 300 1620 {lab=share_d3}
N 300 1620 300 1600 {lab=share_d3}
N 300 1600 400 1600 {lab=share_d3}
N 380 1620 400 1620 {lab=cp_en}
N 380 1640 400 1640 {lab=late_b}
N 480 1620 520 1620 {lab=share_b}
N 600 1620 640 1620 {lab=share}
N 780 1610 800 1610 {lab=clr_s3}
N 780 1630 800 1630 {lab=share_d3}
N 880 1620 920 1620 {lab=late_clr}
N 0 1810 1280 1810 {lab=vdd}
N 0 1910 1280 1910 {lab=vss}
N 140 1810 140 1820 {lab=vdd}
N 140 1900 140 1910 {lab=vss}
N 360 1810 360 1820 {lab=vdd}
N 360 1900 360 1910 {lab=vss}
N 560 1810 560 1820 {lab=vdd}
N 560 1900 560 1910 {lab=vss}
N 800 1810 800 1820 {lab=vdd}
N 800 1900 800 1910 {lab=vss}
N 1040 1810 1040 1820 {lab=vdd}
N 1040 1900 1040 1910 {lab=vss}
N 1240 1810 1240 1820 {lab=vdd}
N 1240 1900 1240 1910 {lab=vss}
N -60 1830 -40 1830 {lab=tap_q}
N -60 1850 -40 1850 {lab=ref_q}
N -60 1870 -40 1870 {lab=cp_en}
N -60 1890 -40 1890 {lab=late_b}
N 50 1860 100 1860 {lab=done_b}
N 180 1860 200 1860 {lab=done}
N 200 1860 200 1880 {lab=done}
N 200 1880 320 1880 {lab=done}
N 300 1840 320 1840 {lab=clr_b}
N 300 1860 320 1860 {lab=clr_late}
N 400 1860 460 1860 {lab=dirty_set}
N 460 1860 460 1850 {lab=dirty_set}
N 460 1850 520 1850 {lab=dirty_set}
N 500 1870 520 1870 {lab=dirty}
N 600 1860 620 1860 {lab=dirty_b}
N 620 1860 620 1870 {lab=dirty_b}
N 620 1870 760 1870 {lab=dirty_b}
N 740 1850 760 1850 {lab=dirty_clr}
N 840 1860 880 1860 {lab=dirty}
N 980 1850 1000 1850 {lab=tap_q}
N 980 1870 1000 1870 {lab=ref_q}
N 1080 1860 1140 1860 {lab=no_edge}
N 1140 1860 1140 1850 {lab=no_edge}
N 1140 1850 1200 1850 {lab=no_edge}
N 1180 1870 1200 1870 {lab=clr}
N 1280 1860 1320 1860 {lab=dirty_clr}
N -40 2020 760 2020 {lab=vdd}
N -40 2100 760 2100 {lab=vss}
N -60 2050 -40 2050 {lab=dirty}
N -60 2070 -40 2070 {lab=clr}
N 40 2060 80 2060 {lab=pre_b}
N 160 2060 200 2060 {lab=pre}
N 300 2050 320 2050 {lab=dirty}
N 300 2070 320 2070 {lab=clr_b}
N 400 2060 440 2060 {lab=restore_b}
N 520 2060 560 2060 {lab=restore}
N 680 2060 720 2060 {lab=hold}
N 800 2060 840 2060 {lab=hold_b}
N -40 2290 920 2290 {lab=vss}
N 0 2210 0 2230 {lab=vctrl}
N 80 2210 80 2230 {lab=cp}
N 160 2210 160 2230 {lab=follow}
N 240 2210 240 2230 {lab=dump}
N 320 2210 320 2230 {lab=ref_n}
N 400 2210 400 2230 {lab=early}
N 480 2210 480 2230 {lab=tap}
N 560 2210 560 2230 {lab=tap_n}
N 640 2210 640 2230 {lab=ref}
N 720 2210 720 2230 {lab=nbias}
N 800 2210 800 2230 {lab=pbias}
N 880 2210 880 2230 {lab=clr}
N 1700 -200 2820 -200 {lab=vdd}
N 1780 -200 1780 -150 {lab=vdd}
N 1780 -120 1800 -120 {lab=vdd}
N 1800 -120 1800 -200 {lab=vdd}
N 1740 -120 1740 -70 {lab=pbias}
N 1740 -70 2740 -70 {lab=pbias}
N 1780 -90 1780 -70 {lab=pbias}
N 1780 -70 1780 30 {lab=pbias}
N 1700 60 1740 60 {lab=nbias}
N 1740 60 1740 750 {lab=nbias}
N 1780 90 1780 780 {lab=vss}
N 1780 60 1800 60 {lab=vss}
N 1800 60 1800 110 {lab=vss}
N 1800 110 1780 110 {lab=vss}
N 1940 -200 1940 -150 {lab=vdd}
N 1940 -120 1960 -120 {lab=vdd}
N 1960 -120 1960 -200 {lab=vdd}
N 1900 -120 1900 -70 {lab=pbias}
N 1940 -90 1940 -40 {lab=up_src}
N 2060 -200 2060 -150 {lab=vdd}
N 2060 -120 2080 -120 {lab=vdd}
N 2080 -120 2080 -200 {lab=vdd}
N 2020 -120 2020 -70 {lab=pbias}
N 2060 -90 2060 -40 {lab=up_src}
N 2180 -200 2180 -150 {lab=vdd}
N 2180 -120 2200 -120 {lab=vdd}
N 2200 -120 2200 -200 {lab=vdd}
N 2140 -120 2140 -70 {lab=pbias}
N 2180 -90 2180 -40 {lab=up_src}
N 2300 -200 2300 -150 {lab=vdd}
N 2300 -120 2320 -120 {lab=vdd}
N 2320 -120 2320 -200 {lab=vdd}
N 2260 -120 2260 -70 {lab=pbias}
N 2300 -90 2300 -40 {lab=up_src}
N 2420 -200 2420 -150 {lab=vdd}
N 2420 -120 2440 -120 {lab=vdd}
N 2440 -120 2440 -200 {lab=vdd}
N 2380 -120 2380 -70 {lab=pbias}
N 2420 -90 2420 -40 {lab=up_src}
N 2540 -200 2540 -150 {lab=vdd}
N 2540 -120 2560 -120 {lab=vdd}
N 2560 -120 2560 -200 {lab=vdd}
N 2500 -120 2500 -70 {lab=pbias}
N 2540 -90 2540 -40 {lab=up_src}
N 2660 -200 2660 -150 {lab=vdd}
N 2660 -120 2680 -120 {lab=vdd}
N 2680 -120 2680 -200 {lab=vdd}
N 2620 -120 2620 -70 {lab=pbias}
N 2660 -90 2660 -40 {lab=up_src}
N 2780 -200 2780 -150 {lab=vdd}
N 2780 -120 2800 -120 {lab=vdd}
N 2800 -120 2800 -200 {lab=vdd}
N 2740 -120 2740 -70 {lab=pbias}
N 2780 -90 2780 -40 {lab=up_src}
N 1940 -40 2780 -40 {lab=up_src}
N 2300 -40 2300 220 {lab=up_src}
N 2300 60 2340 60 {lab=up_src}
N 2300 220 2340 220 {lab=up_src}
N 2300 380 2300 620 {lab=dn_src}
N 2300 380 2340 380 {lab=dn_src}
N 2300 540 2340 540 {lab=dn_src}
N 2420 220 2460 220 {lab=dump}
N 2460 220 2460 380 {lab=dump}
N 2420 380 2460 380 {lab=dump}
N 2460 300 2520 300 {lab=dump}
N 2420 60 2580 60 {lab=cp}
N 2580 60 2580 540 {lab=cp}
N 2420 540 2580 540 {lab=cp}
N 2580 300 3160 300 {lab=cp}
N 1940 620 2780 620 {lab=dn_src}
N 1740 750 2740 750 {lab=nbias}
N 1700 780 2820 780 {lab=vss}
N 1940 670 1940 620 {lab=dn_src}
N 1900 700 1900 750 {lab=nbias}
N 1940 730 1940 780 {lab=vss}
N 1940 700 1960 700 {lab=vss}
N 1960 700 1960 780 {lab=vss}
N 2060 670 2060 620 {lab=dn_src}
N 2020 700 2020 750 {lab=nbias}
N 2060 730 2060 780 {lab=vss}
N 2060 700 2080 700 {lab=vss}
N 2080 700 2080 780 {lab=vss}
N 2180 670 2180 620 {lab=dn_src}
N 2140 700 2140 750 {lab=nbias}
N 2180 730 2180 780 {lab=vss}
N 2180 700 2200 700 {lab=vss}
N 2200 700 2200 780 {lab=vss}
N 2300 670 2300 620 {lab=dn_src}
N 2260 700 2260 750 {lab=nbias}
N 2300 730 2300 780 {lab=vss}
N 2300 700 2320 700 {lab=vss}
N 2320 700 2320 780 {lab=vss}
N 2420 670 2420 620 {lab=dn_src}
N 2380 700 2380 750 {lab=nbias}
N 2420 730 2420 780 {lab=vss}
N 2420 700 2440 700 {lab=vss}
N 2440 700 2440 780 {lab=vss}
N 2540 670 2540 620 {lab=dn_src}
N 2500 700 2500 750 {lab=nbias}
N 2540 730 2540 780 {lab=vss}
N 2540 700 2560 700 {lab=vss}
N 2560 700 2560 780 {lab=vss}
N 2660 670 2660 620 {lab=dn_src}
N 2620 700 2620 750 {lab=nbias}
N 2660 730 2660 780 {lab=vss}
N 2660 700 2680 700 {lab=vss}
N 2680 700 2680 780 {lab=vss}
N 2780 670 2780 620 {lab=dn_src}
N 2740 700 2740 750 {lab=nbias}
N 2780 730 2780 780 {lab=vss}
N 2780 700 2800 700 {lab=vss}
N 2800 700 2800 780 {lab=vss}
N 2880 40 3260 40 {lab=vb}
N 2920 40 2920 140 {lab=vb}
N 2920 140 2960 140 {lab=vb}
N 3260 40 3260 140 {lab=vb}
N 3260 140 3280 140 {lab=vb}
N 3040 140 3080 140 {lab=cp}
N 3080 140 3080 300 {lab=cp}
N 3040 460 3080 460 {lab=cp}
N 3080 460 3080 300 {lab=cp}
N 2920 460 2960 460 {lab=follow}
N 3240 300 3480 300 {lab=vctrl}
N 3360 140 3440 140 {lab=vctrl}
N 3440 140 3440 300 {lab=vctrl}
N 2880 360 2880 600 {lab=vss}
N 3400 360 3400 600 {lab=vss}
N 2880 600 3480 600 {lab=vss}
N 1700 1000 3200 1000 {lab=vdd}
N 1700 1480 3200 1480 {lab=vss}
N 1780 1000 1780 1050 {lab=vdd}
N 1780 1080 1800 1080 {lab=vdd}
N 1800 1080 1800 1000 {lab=vdd}
N 1740 1080 1740 1130 {lab=pbias}
N 1780 1110 1780 1160 {lab=dump_tail}
N 1900 1000 1900 1050 {lab=vdd}
N 1900 1080 1920 1080 {lab=vdd}
N 1920 1080 1920 1000 {lab=vdd}
N 1860 1080 1860 1130 {lab=pbias}
N 1900 1110 1900 1160 {lab=dump_tail}
N 2020 1000 2020 1050 {lab=vdd}
N 2020 1080 2040 1080 {lab=vdd}
N 2040 1080 2040 1000 {lab=vdd}
N 1980 1080 1980 1130 {lab=pbias}
N 2020 1110 2020 1160 {lab=dump_tail}
N 2140 1000 2140 1050 {lab=vdd}
N 2140 1080 2160 1080 {lab=vdd}
N 2160 1080 2160 1000 {lab=vdd}
N 2100 1080 2100 1130 {lab=pbias}
N 2140 1110 2140 1160 {lab=dump_tail}
N 2260 1000 2260 1050 {lab=vdd}
N 2260 1080 2280 1080 {lab=vdd}
N 2280 1080 2280 1000 {lab=vdd}
N 2220 1080 2220 1130 {lab=pbias}
N 2260 1110 2260 1160 {lab=dump_tail}
N 2380 1000 2380 1050 {lab=vdd}
N 2380 1080 2400 1080 {lab=vdd}
N 2400 1080 2400 1000 {lab=vdd}
N 2340 1080 2340 1130 {lab=pbias}
N 2380 1110 2380 1160 {lab=dump_tail}
N 1700 1130 2340 1130 {lab=pbias}
N 1780 1160 2380 1160 {lab=dump_tail}
N 1960 1160 1960 1210 {lab=dump_tail}
N 2180 1160 2180 1210 {lab=dump_tail}
N 1960 1240 2020 1240 {lab=vdd}
N 2180 1240 2120 1240 {lab=vdd}
N 1880 1240 1920 1240 {lab=vctrl}
N 1960 1270 1960 1370 {lab=dump_d1}
N 2180 1270 2180 1370 {lab=dump}
N 2220 1240 2260 1240 {lab=dump}
N 2260 1240 2260 1300 {lab=dump}
N 2180 1300 2260 1300 {lab=dump}
N 2260 1300 2320 1300 {lab=dump}
N 2000 1400 2140 1400 {lab=dump_d1}
N 2060 1400 2060 1340 {lab=dump_d1}
N 1960 1340 2060 1340 {lab=dump_d1}
N 1960 1430 1960 1480 {lab=vss}
N 2180 1430 2180 1480 {lab=vss}
N 1960 1400 1940 1400 {lab=vss}
N 1940 1400 1940 1480 {lab=vss}
N 2180 1400 2200 1400 {lab=vss}
N 2200 1400 2200 1480 {lab=vss}
N 2680 1000 2680 1050 {lab=vdd}
N 2680 1080 2700 1080 {lab=vdd}
N 2700 1080 2700 1000 {lab=vdd}
N 2640 1080 2640 1130 {lab=pbias}
N 2680 1110 2680 1160 {lab=restore_tail}
N 2800 1000 2800 1050 {lab=vdd}
N 2800 1080 2820 1080 {lab=vdd}
N 2820 1080 2820 1000 {lab=vdd}
N 2760 1080 2760 1130 {lab=pbias}
N 2800 1110 2800 1160 {lab=restore_tail}
N 2920 1000 2920 1050 {lab=vdd}
N 2920 1080 2940 1080 {lab=vdd}
N 2940 1080 2940 1000 {lab=vdd}
N 2880 1080 2880 1130 {lab=pbias}
N 2920 1110 2920 1160 {lab=restore_tail}
N 2600 1130 2880 1130 {lab=pbias}
N 2680 1160 3060 1160 {lab=restore_tail}
N 2860 1160 2860 1210 {lab=restore_tail}
N 3060 1160 3060 1210 {lab=restore_tail}
N 2860 1240 2920 1240 {lab=vdd}
N 3060 1240 3000 1240 {lab=vdd}
N 2780 1240 2820 1240 {lab=vctrl}
N 2860 1270 2860 1370 {lab=restore_d1}
N 3060 1270 3060 1370 {lab=follow}
N 3100 1240 3140 1240 {lab=follow}
N 3140 1240 3140 1300 {lab=follow}
N 3060 1300 3140 1300 {lab=follow}
N 3140 1300 3200 1300 {lab=follow}
N 2900 1400 3020 1400 {lab=restore_d1}
N 2960 1400 2960 1340 {lab=restore_d1}
N 2860 1340 2960 1340 {lab=restore_d1}
N 2860 1430 2860 1480 {lab=vss}
N 3060 1430 3060 1480 {lab=vss}
N 2860 1400 2840 1400 {lab=vss}
N 2840 1400 2840 1480 {lab=vss}
N 3060 1400 3080 1400 {lab=vss}
N 3080 1400 3080 1480 {lab=vss}
C {ipin.sym} -80 0 0 0 {name=p1 lab=a_in}
C {ipin.sym} -80 200 0 0 {name=p2 lab=tap}
C {ipin.sym} 620 200 0 0 {name=p3 lab=ref}
C {ipin.sym} 700 1470 0 0 {name=p4 lab=cp_en}
C {ipin.sym} 680 2060 0 0 {name=p5 lab=hold}
C {ipin.sym} 2880 40 0 0 {name=p6 lab=vb}
C {ipin.sym} 1700 60 0 0 {name=p7 lab=nbias}
C {opin.sym} 640 400 0 0 {name=p8 lab=early}
C {opin.sym} 3480 300 0 0 {name=p9 lab=vctrl}
C {iopin.sym} -120 -40 2 0 {name=p10 lab=vdd}
C {iopin.sym} -120 40 2 0 {name=p11 lab=vss}
C {inv_0p42_0p84.sym} 0 0 0 0 {name=x_clr0}
C {inv_0p42_0p84.sym} 120 0 0 0 {name=x_clr1}
C {inv_0p42_0p84.sym} 240 0 0 0 {name=x_clr2}
C {inv_0p42_0p84.sym} 360 0 0 0 {name=x_clr3}
C {inv_0p42_0p84.sym} 480 0 0 0 {name=x_clr4}
C {inv_0p42_0p84.sym} 600 0 0 0 {name=x_clr5}
C {lab_wire.sym} 60 0 0 0 {name=l1 sig_type=std_logic lab=clr_b}
C {lab_wire.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=clr}
C {lab_wire.sym} 300 0 0 0 {name=l3 sig_type=std_logic lab=clr_s1}
C {lab_wire.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=clr_s2}
C {lab_wire.sym} 540 0 0 0 {name=l5 sig_type=std_logic lab=clr_s3}
C {lab_pin.sym} 680 0 0 1 {name=l6 sig_type=std_logic lab=clr_late}
C {inv_0p42_1p26.sym} 0 200 0 0 {name=x_tapn}
C {nor2_0p42_1p68.sym} 200 200 0 0 {name=x_tl1}
C {nor2_0p42_1p68.sym} 440 200 0 0 {name=x_tl0}
C {lab_pin.sym} -40 160 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 240 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 95 200 0 0 {name=l9 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 140 210 0 0 {name=l10 sig_type=std_logic lab=tap_q}
C {lab_wire.sym} 360 210 0 0 {name=l11 sig_type=std_logic lab=tap_qb}
C {lab_pin.sym} 380 190 0 0 {name=l12 sig_type=std_logic lab=clr_late}
C {lab_pin.sym} 500 200 0 1 {name=l13 sig_type=std_logic lab=tap_q}
C {inv_0p42_1p26.sym} 700 200 0 0 {name=x_refn}
C {nor2_0p42_1p68.sym} 900 200 0 0 {name=x_rl1}
C {nor2_0p42_1p68.sym} 1140 200 0 0 {name=x_rl0}
C {lab_pin.sym} 660 160 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 240 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 795 200 0 0 {name=l16 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 840 210 0 0 {name=l17 sig_type=std_logic lab=ref_q}
C {lab_wire.sym} 1060 210 0 0 {name=l18 sig_type=std_logic lab=ref_qb}
C {lab_pin.sym} 1080 190 0 0 {name=l19 sig_type=std_logic lab=clr_late}
C {lab_pin.sym} 1220 200 0 1 {name=l20 sig_type=std_logic lab=ref_q}
C {nand2_0p42_0p42.sym} 0 400 0 0 {name=x_mx0}
C {nand2_0p42_0p42.sym} 200 400 0 0 {name=x_mx1}
C {inv_0p42_0p84.sym} 560 400 0 0 {name=x_early}
C {lab_pin.sym} -40 360 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 440 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 390 0 0 {name=l23 sig_type=std_logic lab=tap_q}
C {lab_pin.sym} -60 410 0 0 {name=l24 sig_type=std_logic lab=mutex_b}
C {lab_wire.sym} 95 400 0 0 {name=l25 sig_type=std_logic lab=mutex_a}
C {lab_pin.sym} 140 390 0 0 {name=l26 sig_type=std_logic lab=ref_q}
C {lab_pin.sym} 280 400 0 1 {name=l27 sig_type=std_logic lab=mutex_b}
C {lab_pin.sym} 500 400 0 0 {name=l28 sig_type=std_logic lab=mutex_a}
C {sky130_fd_pr/pfet_01v8.sym} 40 640 0 0 {name=MPB_tap L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 760 0 0 {name=MNB_tap L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 880 0 0 {name=MNBI_tap L=1 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 730 0 0 {name=C_tap_timer W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {inv_0p42_0p84.sym} 320 700 0 0 {name=x_tap_to0}
C {inv_0p42_0p84.sym} 480 700 0 0 {name=x_tap_to1}
C {lab_pin.sym} -20 580 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 940 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l31 sig_type=std_logic lab=tap_q}
C {lab_wire.sym} 160 700 0 0 {name=l32 sig_type=std_logic lab=tap_timer}
C {lab_wire.sym} 60 820 0 0 {name=l33 sig_type=std_logic lab=tap_sink}
C {lab_pin.sym} -20 880 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {lab_wire.sym} 435 700 0 0 {name=l35 sig_type=std_logic lab=tap_expired}
C {lab_pin.sym} 560 700 0 1 {name=l36 sig_type=std_logic lab=tap_live}
C {sky130_fd_pr/pfet_01v8.sym} 740 640 0 0 {name=MPB_ref L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 760 0 0 {name=MNB_ref L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 880 0 0 {name=MNBI_ref L=1 W=0.8 nf=1 mult=1 ad=0.232 pd=2.18 as=0.232 ps=2.18 nrd=0.3625 nrs=0.3625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 730 0 0 {name=C_ref_timer W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {inv_0p42_0p84.sym} 1020 700 0 0 {name=x_ref_to0}
C {inv_0p42_0p84.sym} 1180 700 0 0 {name=x_ref_to1}
C {lab_pin.sym} 680 580 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 940 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 700 0 0 {name=l39 sig_type=std_logic lab=ref_q}
C {lab_wire.sym} 860 700 0 0 {name=l40 sig_type=std_logic lab=ref_timer}
C {lab_wire.sym} 760 820 0 0 {name=l41 sig_type=std_logic lab=ref_sink}
C {lab_pin.sym} 680 880 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {lab_wire.sym} 1135 700 0 0 {name=l43 sig_type=std_logic lab=ref_expired}
C {lab_pin.sym} 1260 700 0 1 {name=l44 sig_type=std_logic lab=ref_live}
C {nand2_0p84_0p84.sym} 0 1100 0 0 {name=x_late_tap}
C {nand2_0p84_0p84.sym} 0 1260 0 0 {name=x_late_ref}
C {nand2_0p84_0p84.sym} 160 1180 0 0 {name=x_late_set}
C {nor2_0p42_1p68.sym} 340 1180 0 0 {name=x_lt1}
C {nor2_0p42_1p68.sym} 520 1180 0 0 {name=x_lt0}
C {lab_pin.sym} 0 1060 3 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1140 1 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 1220 3 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1300 1 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 1090 0 0 {name=l49 sig_type=std_logic lab=tap_expired}
C {lab_pin.sym} -60 1110 0 0 {name=l50 sig_type=std_logic lab=ref_qb}
C {lab_pin.sym} -60 1250 0 0 {name=l51 sig_type=std_logic lab=ref_expired}
C {lab_pin.sym} -60 1270 0 0 {name=l52 sig_type=std_logic lab=tap_qb}
C {lab_wire.sym} 60 1100 0 0 {name=l53 sig_type=std_logic lab=late_tap_b}
C {lab_wire.sym} 60 1260 0 0 {name=l54 sig_type=std_logic lab=late_ref_b}
C {lab_wire.sym} 295 1170 0 0 {name=l55 sig_type=std_logic lab=late_set}
C {lab_pin.sym} 280 1190 0 0 {name=l56 sig_type=std_logic lab=late}
C {lab_wire.sym} 475 1190 0 0 {name=l57 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 460 1170 0 0 {name=l58 sig_type=std_logic lab=late_clr}
C {lab_pin.sym} 600 1180 0 1 {name=l59 sig_type=std_logic lab=late}
C {lab_pin.sym} 520 1140 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1220 0 1 {name=l61 sig_type=std_logic lab=vss}
C {nand2_0p84_0p84.sym} 0 1440 0 0 {name=x_both}
C {inv_0p42_0p84.sym} 120 1440 0 0 {name=x_bd1}
C {inv_0p42_0p84.sym} 240 1440 0 0 {name=x_bd2}
C {inv_0p42_0p84.sym} 360 1440 0 0 {name=x_bd3}
C {inv_0p42_0p84.sym} 480 1440 0 0 {name=x_bd4}
C {lab_pin.sym} -40 1400 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 1480 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 1430 0 0 {name=l64 sig_type=std_logic lab=tap_q}
C {lab_pin.sym} -60 1450 0 0 {name=l65 sig_type=std_logic lab=ref_q}
C {lab_wire.sym} 60 1440 0 0 {name=l66 sig_type=std_logic lab=both_b}
C {lab_wire.sym} 180 1440 0 0 {name=l67 sig_type=std_logic lab=both_d1}
C {lab_wire.sym} 300 1440 0 0 {name=l68 sig_type=std_logic lab=both_d2}
C {lab_wire.sym} 420 1440 0 0 {name=l69 sig_type=std_logic lab=both_d3}
C {lab_pin.sym} 560 1440 0 1 {name=l70 sig_type=std_logic lab=stop_b}
C {nand4_0p84_0p84.sym} 760 1440 0 0 {name=x_up}
C {inv_0p42_0p84.sym} 900 1440 0 0 {name=x_upn}
C {nand4_0p84_0p84.sym} 1120 1440 0 0 {name=x_dn}
C {inv_0p42_0p84.sym} 1260 1440 0 0 {name=x_dnn}
C {lab_pin.sym} 700 1410 0 0 {name=l71 sig_type=std_logic lab=ref_q}
C {lab_pin.sym} 700 1430 0 0 {name=l72 sig_type=std_logic lab=ref_live}
C {lab_pin.sym} 700 1450 0 0 {name=l73 sig_type=std_logic lab=stop_b}
C {lab_wire.sym} 855 1440 0 0 {name=l74 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 980 1440 0 1 {name=l75 sig_type=std_logic lab=up}
C {lab_pin.sym} 1060 1410 0 0 {name=l76 sig_type=std_logic lab=tap_q}
C {lab_pin.sym} 1060 1430 0 0 {name=l77 sig_type=std_logic lab=tap_live}
C {lab_pin.sym} 1060 1450 0 0 {name=l78 sig_type=std_logic lab=stop_b}
C {lab_pin.sym} 1060 1470 0 0 {name=l79 sig_type=std_logic lab=cp_en}
C {lab_wire.sym} 1215 1440 0 0 {name=l80 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 1340 1440 0 1 {name=l81 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1300 1390 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1490 0 1 {name=l83 sig_type=std_logic lab=vss}
C {inv_0p42_0p84.sym} 0 1620 0 0 {name=x_sd1}
C {inv_0p42_0p84.sym} 120 1620 0 0 {name=x_sd2}
C {inv_0p42_0p84.sym} 240 1620 0 0 {name=x_sd3}
C {nand3_0p84_0p84.sym} 440 1620 0 0 {name=x_share}
C {inv_0p42_0p84.sym} 560 1620 0 0 {name=x_sharen}
C {nor2_0p42_1p68.sym} 840 1620 0 0 {name=x_lclr}
C {lab_pin.sym} -40 1580 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 1660 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 1620 0 0 {name=l86 sig_type=std_logic lab=stop_b}
C {lab_wire.sym} 60 1620 0 0 {name=l87 sig_type=std_logic lab=share_d1}
C {lab_wire.sym} 180 1620 0 0 {name=l88 sig_type=std_logic lab=share_d2}
C {lab_wire.sym} 395 1600 0 0 {name=l89 sig_type=std_logic lab=share_d3}
C {lab_pin.sym} 380 1620 0 0 {name=l90 sig_type=std_logic lab=cp_en}
C {lab_pin.sym} 380 1640 0 0 {name=l91 sig_type=std_logic lab=late_b}
C {lab_wire.sym} 500 1620 0 0 {name=l92 sig_type=std_logic lab=share_b}
C {lab_pin.sym} 640 1620 0 1 {name=l93 sig_type=std_logic lab=share}
C {lab_pin.sym} 780 1610 0 0 {name=l94 sig_type=std_logic lab=clr_s3}
C {lab_pin.sym} 780 1630 0 0 {name=l95 sig_type=std_logic lab=share_d3}
C {lab_pin.sym} 920 1620 0 1 {name=l96 sig_type=std_logic lab=late_clr}
C {nand4_0p84_0p84.sym} 0 1860 0 0 {name=x_done}
C {inv_0p42_0p84.sym} 140 1860 0 0 {name=x_donen}
C {nor3_0p42_1p68.sym} 360 1860 0 0 {name=x_dset}
C {nor2_0p42_1p68.sym} 560 1860 0 0 {name=x_dl1}
C {nor2_0p42_1p68.sym} 800 1860 0 0 {name=x_dl0}
C {nor2_0p42_1p68.sym} 1040 1860 0 0 {name=x_edge}
C {nor2_0p42_1p68.sym} 1240 1860 0 0 {name=x_dclr}
C {lab_pin.sym} 1280 1810 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1910 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 1830 0 0 {name=l99 sig_type=std_logic lab=tap_q}
C {lab_pin.sym} -60 1850 0 0 {name=l100 sig_type=std_logic lab=ref_q}
C {lab_pin.sym} -60 1870 0 0 {name=l101 sig_type=std_logic lab=cp_en}
C {lab_pin.sym} -60 1890 0 0 {name=l102 sig_type=std_logic lab=late_b}
C {lab_wire.sym} 95 1860 0 0 {name=l103 sig_type=std_logic lab=done_b}
C {lab_wire.sym} 295 1880 0 0 {name=l104 sig_type=std_logic lab=done}
C {lab_pin.sym} 300 1840 0 0 {name=l105 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 300 1860 0 0 {name=l106 sig_type=std_logic lab=clr_late}
C {lab_wire.sym} 455 1860 0 0 {name=l107 sig_type=std_logic lab=dirty_set}
C {lab_pin.sym} 500 1870 0 0 {name=l108 sig_type=std_logic lab=dirty}
C {lab_wire.sym} 700 1870 0 0 {name=l109 sig_type=std_logic lab=dirty_b}
C {lab_pin.sym} 740 1850 0 0 {name=l110 sig_type=std_logic lab=dirty_clr}
C {lab_pin.sym} 880 1860 0 1 {name=l111 sig_type=std_logic lab=dirty}
C {lab_pin.sym} 980 1850 0 0 {name=l112 sig_type=std_logic lab=tap_q}
C {lab_pin.sym} 980 1870 0 0 {name=l113 sig_type=std_logic lab=ref_q}
C {lab_wire.sym} 1135 1860 0 0 {name=l114 sig_type=std_logic lab=no_edge}
C {lab_pin.sym} 1180 1870 0 0 {name=l115 sig_type=std_logic lab=clr}
C {lab_pin.sym} 1320 1860 0 1 {name=l116 sig_type=std_logic lab=dirty_clr}
C {nand2_0p84_0p84.sym} 0 2060 0 0 {name=x_pre}
C {inv_0p42_0p84.sym} 120 2060 0 0 {name=x_pren}
C {nand2_0p84_0p84.sym} 360 2060 0 0 {name=x_restore}
C {inv_0p42_0p84.sym} 480 2060 0 0 {name=x_restoren}
C {inv_0p42_0p84.sym} 760 2060 0 0 {name=x_holdn}
C {lab_pin.sym} -40 2020 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 2100 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 2050 0 0 {name=l119 sig_type=std_logic lab=dirty}
C {lab_pin.sym} -60 2070 0 0 {name=l120 sig_type=std_logic lab=clr}
C {lab_wire.sym} 60 2060 0 0 {name=l121 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 200 2060 0 1 {name=l122 sig_type=std_logic lab=pre}
C {lab_pin.sym} 300 2050 0 0 {name=l123 sig_type=std_logic lab=dirty}
C {lab_pin.sym} 300 2070 0 0 {name=l124 sig_type=std_logic lab=clr_b}
C {lab_wire.sym} 420 2060 0 0 {name=l125 sig_type=std_logic lab=restore_b}
C {lab_pin.sym} 560 2060 0 1 {name=l126 sig_type=std_logic lab=restore}
C {lab_pin.sym} 840 2060 0 1 {name=l127 sig_type=std_logic lab=hold_b}
C {capa.sym} 0 2260 0 0 {name=Cw_vctrl value=10f m=1}
C {capa.sym} 80 2260 0 0 {name=Cw_cp value=3f m=1}
C {capa.sym} 160 2260 0 0 {name=Cw_follow value=3f m=1}
C {capa.sym} 240 2260 0 0 {name=Cw_dump value=3f m=1}
C {capa.sym} 320 2260 0 0 {name=Cw_ref_n value=2f m=1}
C {capa.sym} 400 2260 0 0 {name=Cw_early value=5f m=1}
C {capa.sym} 480 2260 0 0 {name=Cw_tap value=2f m=1}
C {capa.sym} 560 2260 0 0 {name=Cw_tap_n value=2f m=1}
C {capa.sym} 640 2260 0 0 {name=Cw_ref value=2f m=1}
C {capa.sym} 720 2260 0 0 {name=Cw_nbias value=5f m=1}
C {capa.sym} 800 2260 0 0 {name=Cw_pbias value=3f m=1}
C {capa.sym} 880 2260 0 0 {name=Cw_clr value=3f m=1}
C {lab_pin.sym} 0 2210 3 0 {name=l128 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 80 2210 3 0 {name=l129 sig_type=std_logic lab=cp}
C {lab_pin.sym} 160 2210 3 0 {name=l130 sig_type=std_logic lab=follow}
C {lab_pin.sym} 240 2210 3 0 {name=l131 sig_type=std_logic lab=dump}
C {lab_pin.sym} 320 2210 3 0 {name=l132 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 400 2210 3 0 {name=l133 sig_type=std_logic lab=early}
C {lab_pin.sym} 480 2210 3 0 {name=l134 sig_type=std_logic lab=tap}
C {lab_pin.sym} 560 2210 3 0 {name=l135 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 640 2210 3 0 {name=l136 sig_type=std_logic lab=ref}
C {lab_pin.sym} 720 2210 3 0 {name=l137 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 800 2210 3 0 {name=l138 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 880 2210 3 0 {name=l139 sig_type=std_logic lab=clr}
C {lab_pin.sym} -40 2290 0 0 {name=l140 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -200 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 -120 0 0 {name=MPP L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 60 0 0 {name=MNP L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1840 -70 0 0 {name=l142 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -120 0 0 {name=MPU0 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -120 0 0 {name=MPU1 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 -120 0 0 {name=MPU2 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -120 0 0 {name=MPU3 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -120 0 0 {name=MPU4 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 -120 0 0 {name=MPU5 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 -120 0 0 {name=MPU6 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 -120 0 0 {name=MPU7 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 2000 -40 0 0 {name=l143 sig_type=std_logic lab=up_src}
C {tgate_0p42_0p42.sym} 2380 60 0 0 {name=x_up_on}
C {tgate_0p42_0p42.sym} 2380 220 0 0 {name=x_up_off}
C {tgate_0p42_0p42.sym} 2380 380 0 0 {name=x_dn_off}
C {tgate_0p42_0p42.sym} 2380 540 0 0 {name=x_dn_on}
C {lab_pin.sym} 2370 20 3 0 {name=l144 sig_type=std_logic lab=up}
C {lab_pin.sym} 2410 20 3 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2370 100 1 0 {name=l146 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 2410 100 1 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2370 180 3 0 {name=l148 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 2410 180 3 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2370 260 1 0 {name=l150 sig_type=std_logic lab=up}
C {lab_pin.sym} 2410 260 1 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2370 340 3 0 {name=l152 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 2410 340 3 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2370 420 1 0 {name=l154 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2410 420 1 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2370 500 3 0 {name=l156 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2410 500 3 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2370 580 1 0 {name=l158 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 2410 580 1 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 300 0 1 {name=l160 sig_type=std_logic lab=dump}
C {lab_wire.sym} 2700 300 0 0 {name=l161 sig_type=std_logic lab=cp}
C {sky130_fd_pr/nfet_01v8.sym} 1920 700 0 0 {name=MND0 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 700 0 0 {name=MND1 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 700 0 0 {name=MND2 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 700 0 0 {name=MND3 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MND4 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2520 700 0 0 {name=MND5 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 700 0 0 {name=MND6 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 700 0 0 {name=MND7 L=1 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2000 620 0 0 {name=l162 sig_type=std_logic lab=dn_src}
C {lab_pin.sym} 1700 780 0 0 {name=l163 sig_type=std_logic lab=vss}
C {tgate_0p84_0p84.sym} 3000 140 0 0 {name=x_prerestore}
C {tgate_0p84_0p84.sym} 3000 460 0 0 {name=x_restore_sw}
C {tgate_0p42_0p55.sym} 3200 300 0 0 {name=x_share_sw}
C {tgate_0p84_0p84.sym} 3320 140 0 0 {name=x_hold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 330 0 0 {name=C_p W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 330 0 0 {name=C_s W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2920 460 0 0 {name=l164 sig_type=std_logic lab=follow}
C {lab_pin.sym} 3480 600 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2990 100 3 0 {name=l166 sig_type=std_logic lab=pre}
C {lab_pin.sym} 3030 100 3 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2990 180 1 0 {name=l168 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 3030 180 1 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2990 420 3 0 {name=l170 sig_type=std_logic lab=restore}
C {lab_pin.sym} 3030 420 3 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2990 500 1 0 {name=l172 sig_type=std_logic lab=restore_b}
C {lab_pin.sym} 3030 500 1 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3190 260 3 0 {name=l174 sig_type=std_logic lab=share}
C {lab_pin.sym} 3230 260 3 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3190 340 1 0 {name=l176 sig_type=std_logic lab=share_b}
C {lab_pin.sym} 3230 340 1 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3310 100 3 0 {name=l178 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3350 100 3 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3310 180 1 0 {name=l180 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 3350 180 1 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1000 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1480 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1130 0 0 {name=l184 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1080 0 0 {name=MPF_dump_tail0 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 1080 0 0 {name=MPF_dump_tail1 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1080 0 0 {name=MPF_dump_tail2 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 1080 0 0 {name=MPF_dump_tail3 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1080 0 0 {name=MPF_dump_tail4 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 1080 0 0 {name=MPF_dump_tail5 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 2370 1160 0 0 {name=l185 sig_type=std_logic lab=dump_tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 1240 0 0 {name=MPF_dump_in L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1240 0 1 {name=MPF_dump_fb L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1240 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1240 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1240 0 0 {name=l188 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2320 1300 0 1 {name=l189 sig_type=std_logic lab=dump}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1400 0 1 {name=MNF_dump_d L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1400 0 0 {name=MNF_dump_m L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2055 1340 0 0 {name=l190 sig_type=std_logic lab=dump_d1}
C {lab_pin.sym} 2600 1130 0 0 {name=l191 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 1080 0 0 {name=MPF_restore_tail0 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 1080 0 0 {name=MPF_restore_tail1 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 1080 0 0 {name=MPF_restore_tail2 L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 3050 1160 0 0 {name=l192 sig_type=std_logic lab=restore_tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 1240 0 0 {name=MPF_restore_in L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 1240 0 1 {name=MPF_restore_fb L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 1240 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3000 1240 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 1240 0 0 {name=l195 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 3200 1300 0 1 {name=l196 sig_type=std_logic lab=follow}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1400 0 1 {name=MNF_restore_d L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1400 0 0 {name=MNF_restore_m L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2955 1340 0 0 {name=l197 sig_type=std_logic lab=restore_d1}
