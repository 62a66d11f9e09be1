# Sampling array input switch

The input switch connects vin to the top bus. Its resistance and its own channel capacitance sit in the lag between the source and every cell, so if they change with the input level, the sampling instant follows the signal even though every write switch opens at the fixed level V_C. The plain M_in (an LVT transmission gate, N 10/0.15 and P 20/0.35, with a native nfet_03v3_nvt 20/0.5 in parallel) moved cell 1's lag by 52 to 77 ps over 0.6 to 1.2 V. Widening it alone leaves about 30 ps, because its channel capacitance changes with the level behind the 50 ohm source. The switch that carries the signal during a burst is therefore bootstrapped, so its gate-source voltage and its channel charge stay nearly constant over the input range.

## Bootstrapped switch

MBS is a native nfet_03v3_nvt of 100/0.5 um in parallel with the plain M_in. While the boost is on, the capacitor CB (a 25 x 25 um cap_mim_m3_1, about 1.25 pF) sits between vin and the gate of MBS. While it is off, CB is charged to vdd and the gate of MBS is held at vss.

| Device | Type | W/L (um) | Drain, gate, source, body | Role |
|---|---|---|---|---|
| MBS | nfet_03v3_nvt | 100/0.5 | top, gate, vin, vss | switch |
| CB | cap_mim_m3_1 | 25 x 25 | boot (top plate), boot_low | boost capacitor |
| MBC | pfet_g5v0d10v5 | 20/0.5 | vdd, gate, boot, boot | charges CB while gate is low |
| MBT | pfet_g5v0d10v5 | 40/0.5 | gate, boost_off, boot, boot | joins boot to gate in the boost |
| MBG | nfet_g5v0d10v5 | 4/0.5 | gate, boost_off, vss, vss | holds the gate low outside the boost |
| MBV | nfet_g5v0d10v5 | 20/0.5 | boot_low, gate, vin, vss | joins boot_low to vin in the boost |
| MBN, MBP | nfet_01v8_lvt, pfet_01v8_lvt | 4/0.15, 8/0.35 | boot_low, boost_on or boost_off, vin | take boot_low to vin at the start of the boost |
| MBL | nfet_01v8 | 4/0.15 | boot_low, boost_off, vss, vss | holds boot_low at vss outside the boost |
| x_wr16_n, x_wr16_buf | inv_0p42_0p84, inv_0p65_1 | | wr16 to wr16_buf | copy of wr16, placed beside cell 16 |
| x_boost, x_boost_on, x_boost_off | nand2_0p42_0p42, inv_0p65_1, inv_2_4 | | wr16_buf and in_on to boost_off | boost window |

Every device whose gate or drain rises above vdd is a 3.3 V or 5 V device. The boot and gate nodes reach vin + vdd, about 3.2 V at ff_105 and 1.2 V. The 1.8 V devices (MBL, MBN, MBP and the gates) see at most vdd, because boot_low never rises above vin.

## Boost window

The boost is on while wr16_buf, a buffered copy of wr16, and in_on are both high. wr16 rises with the leading edge of A_in, within about 1 ns, and falls when the last cell samples, so the boost covers the whole burst and nothing else. Outside the window the plain M_in alone holds the bus at vin, in idle, in calibration between pairs and in capture after the burst. MBS is off in read mode, because in_on is low and the write lines are held low by wr_en.

This choice bounds the time that CB must hold its charge to the window, which is A_in's 4 ns plus the 16 ns burst. A boot capacitor charged only in read mode would have to hold through an unbounded idle before enable and through up to 4 us between pairs, at 105 C. In the window the boot node loses charge only through junctions and the off MBG, which is negligible over 21 ns. Outside the window CB is held at vdd by MBC statically, so an unbounded idle costs nothing. Between windows CB must recharge through MBC. In calibration the shortest gap between windows is about 29 ns (20 MHz pairs). In the `bandwidth` bench the gap is 11.5 ns, and the boot node was back at vdd before every window at ss_m40 (1.619 V of 1.62 V).

The boost settles within 2 ns of wr16 rising at ss_m40, well before cell 1 samples about 5 ns after the leading edge of A_in. When the window closes, MBS opens after wr16 has fallen through its threshold, so the kick reaches the bus only after cell 16 has opened. The two buffer inverters delay the end of the window by 0.25 ns at tt (wr16 to wr16_buf, both at half the supply).

Note that the break-before-make logic still watches in_on, not the boosted gate. The boosted gate is already at vss when read mode starts, because read mode blocks A_in and never begins inside a burst. If read mode ever started during a burst, M_out could close before the gate of MBS has fallen.

Note also that wr16 drives one more gate input (the 0.42/0.84 um inverter x_wr16_n) than the other write lines. The boost gate sits at the far end of the row, so it is fed from the buffered copy and wr16 keeps a short wire. What the extra load still costs the last chain element is given in the note on the sampling array layout (section Write line 16).

## Measurement

An AC analysis cannot measure a bootstrapped switch, because the boot node has no DC path while the boost is on, and the operating point before an AC run would put its gate wherever leakage leaves it. The `bandwidth` bench therefore works in the time domain. It holds each level (0.6, 0.9 and 1.2 V) through the 50 ohm source, pulses all write lines high through kit inverters, and steps the source by 20 mV with a 50 ps edge 5 ns later. `scripts/bandwidth.py` takes the voltage across each cell over a 7 ns window and prints the following figures.

| Figure | Meaning |
|---|---|
| bw_mhz | lowest -3 dB frequency over cells and levels, from the spectra of the cell's step response and of the source step |
| lag_ps_cell1_at_LEVEL, lag_ps_cell16_at_LEVEL | low-frequency group delay behind the source, the difference of the first moments of the two impulse responses |
| lag_change_ps_cell1, lag_change_ps_cell16 | largest minus smallest of the three lags |
| r_in_ohm_at_LEVEL | voltage across the input switches integrated over the step, over the charge into vin |

R_in reads slightly low, because the charge into vin also fills the capacitance on the vin side of the switches. The lag and bandwidth need no such correction. In the schematic every cell hangs on one top-bus node, so cells 1 and 16 give the same figures until the extracted wiring separates them. On the old M_in at tt the step method gave 938.4 MHz where the AC bench had given 942.7 MHz.

## Results

Every figure is from the schematic. The figures before the change come from the `bandwidth` bench of commit 1ff6ced run with plain ngspice on the sampling_array netlist of commit 0abc378, in the decks that `signoff sim` wrote (tt with the first schedule of the bench, 20 ns per level, which does not matter without a boost). The figures after it come from `signoff sim signoff/holdbank.toml bandwidth` on the schematic of commit 768b85d, with the bench of that commit at tt, ff_105, sf_m40, fs_105 and ss at 1.62 V and 105 C (`--corner ss_m40 --at temp=105`), and with the relaxed tolerances of the note on the bandwidth bench initial point at ss_m40, where the first setting did not converge. With both settings tt gave the same figures.

| Corner | bw_mhz before | bw_mhz after | Cell 1 lag at 0.6, 0.9, 1.2 V before (ps) | after (ps) | Change before (ps) | Change after (ps) | R_in before (ohm) | R_in after (ohm) |
|---|---|---|---|---|---|---|---|---|
| tt | 938.4 | 1765.7 | 119.8, 142.6, 171.6 | 87.6, 91.6, 92.8 | 51.8 | 5.2 | 53, 70, 97 | 11.4, 12.1, 13.0 |
| ss_m40 | 706.5 | 1420.3 | 152.0, 201.0, 229.0 | 110.1, 114.3, 116.2 | 77.0 | 6.0 | 56, 94, 115 | 10.0, 11.0, 11.4 |
| ff_105 | 1176.1 | 1961.6 | 108.0, 117.2, 136.6 | 80.8, 82.3, 83.4 | 28.6 | 2.6 | 54, 62, 82 | 12.8, 13.4, 14.5 |
| sf_m40 | 1422.6 | 2221.7 | 82.6, 91.4, 113.1 | 67.7, 69.4, 73.2 | 30.5 | 5.5 | 35, 42, 61 | 7.7, 8.1, 8.6 |
| fs_105 | 637.9 | 1291.1 | 190.9, 236.5, 253.3 | 124.8, 127.0, 127.7 | 62.4 | 2.9 | 83, 120, 134 | 16.6, 18.2, 19.0 |
| ss, 1.62 V, 105 C | 597.7 | 1277.7 | 196.0, 249.7, 270.1 | 123.8, 128.1, 129.1 | 74.2 | 5.4 | 90, 131, 147 | 17.3, 18.7, 19.5 |

Cell 16 gives the same figures as cell 1 in every run. The lowest bandwidth is at 1.2 V in every run after the change. The lag change is under 15 ps and the bandwidth above 600 MHz at every corner.

## Attempts

The sizes were found with the bench above on a copy of the netlist outside `signoff sim`.

| Attempt | Change | Result at ss_m40 |
|---|---|---|
| 1 | MBT 10/0.5, MBV 10/0.5, MBC 4/0.5, no MBN or MBP | the gate rose only 8 ns after wr16, because MBT with 1.35 V of gate drive is weak in the cold, and boot_low fell to -0.25 V while it floated |
| 2 | MBT 40/0.5, MBV 20/0.5 | the gate rose in 2 ns, but boot_low reached vin only after 3 ns at 1.2 V |
| 3 | attempt 2 with MBN and MBP | boot_low settled within 2 ns at every level, but CB was not recharged in the bench's 7 ns gap through MBC 4/0.5, so the gate drive fell from 1.32 V to 1.09 V over the input range |
| 4 | attempt 3 with MBC 20/0.5 and an 11.5 ns gap in the bench | the design above, 5.8 ps of lag change |

## Readout with the larger off-state switch

MBS adds its drain junction and overlap capacitance to the top bus, which the readout amplifier drives through M_out in read mode. The `amp_loop` and `readout` benches were rerun at tt, ss_m40 and fs_105.

| Corner | phase_margin_deg before | after | settle_ns before | after |
|---|---|---|---|---|
| tt | 72.023 | 71.647 | 32.48 | 32.89 |
| ss_m40 | 74.532 | 74.421 | 35.61 | 35.98 |
| fs_105 | 78.387 | 77.950 | 30.60 | 28.03 |

The figures before come from `signoff sim` on commit 0abc378 and those after on commit 768b85d, all on the schematic. The phase margin falls by at most 0.44 degrees and the settling time moves by under 0.4 ns at tt and ss_m40. amp_loop and readout were not run at ff_105 or sf_m40.
