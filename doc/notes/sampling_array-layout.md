# Sampling array layout

The sampling array is drawn by one Magic script, `layout/sampling_array.tcl`, which places every device with the kit's generators (`magic::gencell`, each transistor with its own guard ring) and draws every wire itself. `make layout` runs it and writes `build/layout/sampling_array.gds` and the .mag files beside it, and `make all` includes that target. `make layout-png` writes the plot below.

![Sampling array layout](../sampling_array_layout.png)

## Floorplan

The block is about 277 x 44 um. The 16 cells sit in one row at a pitch of 8 um, cell 1 next to the input end, with a dummy cell at each end. Every cell is drawn by the same procedure in the same orientation, so every cell sees the same buses and the same neighbours. Cell 16 alone also carries the drop of wr16 to its buffer.

| Item | Layer | Place |
|---|---|---|
| top bus | metal4, 1 um wide | above the capacitors, one metal4 tab down to each top plate |
| read bus (rbus) | metal3, 0.8 um wide | below the capacitors, 1.35 um from their bottom plates |
| vc | metal1, 0.5 um wide | below the write switches |
| write lines wr1 to wr16 | metal2, vertical | from the top edge, across the top bus and the read bus, to each write gate |
| wr16 drop | metal2, then metal3 | down the left edge of cell 16 to y = 11 um, then along the row to the buffer |
| wr16_buf return | metal4, 0.3 um wide | through the logic row at y = 3 um, to the boost gate at the input end |
| ptr1 to ptr16 | metal2, vertical | from the bottom edge to each read-line NAND |
| rd_en | metal3 | along the logic row |
| vdd, vss | metal1 rails | along the logic row, the whole block |

Each column contains, from the bottom: its NAND and inverter (the read-line gate) in the logic row, the write switch MW (7/0.15 um, one finger, so it keeps the low-leakage model bin), the read pair MR1 and MR2 (one two-finger device) and the shunt MS side by side, and the 4.85 x 4.85 um cap_mim_m3_1 above them. The read switch is described in the note on the sampling array read switch. The bottom plate is reached on metal2 through a strip of metal3 added below the plate.

The buffer of write line 16 (x_wr16_n, 0.42/0.84 um, and x_wr16_buf, 0.65/1 um) sits at the right end of the logic row. The first inverter takes the free slot beside the read-line gate of cell 16, and the second sits under the right dummy, past its vss strap.

The input end holds, from left to right, CB (25 x 25 um, mirrored so that its bottom-plate strap faces away from the devices), the vss and vdd straps down to the logic rails, and one row of devices: MBC, MBT, MBG, MBL, MBP, MBN, MBV, MBS (10 fingers of 10 um), MIA, MIN, MIP, MOP and MOA. Gate nets run on metal3 rails below this row, and source and drain nets on metal4 rails above it. The break-before-make and boost logic (14 gates) sits in the logic row under the device row. Each gate is drawn from the transistors of its schematic symbol, with the same sizes, one finger each.

The dummies are shorted: every terminal of their transistors and both plates of their capacitors go to vss, so LVS drops them and the schematic carries no dummy.

## Ports

The ports follow the schematic's order: vin, vc, aout, rbus, wr1 to wr16, ptr1 to ptr16, rd_en, read_mode, vdd, vss. Each is labelled on metal in the top cell. The nets top and bottom1 to bottom16 are labelled too, so benches can probe them.

## Checks

The estimated wire capacitors left `xschem/sampling_array.sch` with the layout. The checks below were run on the layout of commit 5c3c085, which adds the buffer of write line 16.

```
make all
signoff run signoff/sampling_array.toml -D worker=wr16
```

| Check | Result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| DRC, Magic full rules | 0 errors |
| LVS, Magic and netgen | match |
| Extraction (capacitance only) | 944.1 fF of wiring capacitance |
| Area | 12086 um2 |
| input_bandwidth at the five corners | 1293.2 MHz at worst (fs_105, 1.2 V), at least 500 required |
| Planted fault write_source_off_vc | caught by LVS (vc lacks the 16 write-switch sources) |

Antenna and density rules are not run for this block.

## Wiring capacitance

Each figure is the sum of every extracted capacitor on the net, to any other net, from `signoff extract signoff/sampling_array.toml sampling_array`. The device capacitances (MIM, junctions, overlaps) are not in these figures.

| Net | Extracted (fF) | Old estimate (fF) |
|---|---|---|
| top | 100.8 | 100 |
| rbus | 30.8 | 50 |
| vin | 54.7 | 30 |
| aout | 8.3 | 20 |
| bottom1, bottom8, bottom15 | 8.26 | 1 |
| bottom16 | 8.14 | 1 |
| wr1 | 2.24 | 3 |
| wr8, wr15 | 2.22 | 3 |
| wr16 | 6.83 | 3 |
| wr16_n | 4.81 | |
| wr16_buf | 18.2 | |

The bottom plates carry far more than the old 1 fF. About 3.0 fF of it is to the top bus, from the metal4 tab and the bus over the plate's edge, and so it adds to the sampling capacitor. The rest is about 2.1 fF to vss, 1.2 fF to vc (the parallel source and drain strips of MW), 0.7 fF to rbus, 0.41 fF to the cell's own write line, 0.28 fF to each neighbouring plate and 0.14 fF to the next cell's write line. No plate couples to wr16_buf by more than 0.01 fF. bottom16 has 0.50 fF to wr16, because the upper 3 um of the drop to the buffer faces its metal2 strap, and it has no next write line, because its right neighbour is the dummy.

## Write line 16

The boost gate x_boost sits at the input end and must see write line 16 (see the note on the sampling array input switch). In the first layout wr16 itself was carried back along the row on metal3 at y = 30.2 um, above the top bus, and down on metal4 to its logic track. Extraction gave wr16 26.0 fF of wiring against 2.3 fF on every other write line, and the return coupled 0.2 fF into every bottom plate. wr16 is the output of chain element 16, so that element ran about 200 ps slow in the `skew` bench on the extracted array at tt. The plates also took about 6 mV of common pedestal when wr16 fell.

wr16 is now buffered beside cell 16 by x_wr16_n and x_wr16_buf, and x_boost takes the copy wr16_buf. The copy returns on metal4 at y = 3 um inside the logic row, about 19 um below the plates and behind the rbus, vc and vdd lines. wr16 sees the first inverter's gate, its drop along cell 16 and the short metal3 run to the inverter.

| Figure | wr16 returned (commit 65cef6e) | wr16_buf returned |
|---|---|---|
| wr16 wiring (fF) | 26.0 | 6.83 |
| plate coupling to the returned line (fF) | 0.205 | under 0.01 |
| intervals wr1 to wr15 at tt (ps) | 1108.5 | 1107.8 to 1108.0 |
| interval wr15 to wr16 at tt (ps) | 1306.5 | 1173.2 |
| skew_rms_ps at tt | 43.6 | 14.4 |

The figures after the change come from `signoff sim signoff/holdbank.toml skew --corner tt --samples 0 -D worker=wr16` on the extracted array (delay_chain, readout_amp and phase_detector from their schematics). The last interval is still 65 ps long, so skew_systematic (5 ps) is still missed at tt. Of the 4.6 fF that wr16 carries beyond the other write lines, the input wiring of the first inverter in the logic row accounts for 2.8 fF (0.65 fF of it to the inverter's own output), the drop for 0.9 fF and the metal3 run for 0.9 fF. The inverter's own gate adds to that.

The boost still covers every cell. In one run of the same tt deck with plain ngspice, with the gate of MBS saved, wr16_buf fell 245 ps after wr16 (both at half the supply). The gate of MBS crossed 2.0 V 1.49 ns before wr1 fell and 1.11 ns after wr16 fell, and it stood at 2.206 V from the fall of wr1 to that of wr16, within 0.7 mV.

## Bandwidth

The `bandwidth` bench ran on the extracted netlist at the five corners in the sign-off run above. `signoff sim signoff/holdbank.toml bandwidth --corner tt,ss_m40 -D worker=wr16 -j 2` gave the same figures at tt and ss_m40.

| Corner | bw_mhz | Cell 1 at 0.6, 0.9, 1.2 V (MHz) | Cell 1 lag at 0.6, 0.9, 1.2 V (ps) | Lag change (ps) | R_in at 0.6, 0.9, 1.2 V (ohm) |
|---|---|---|---|---|---|
| tt | 1799.5 | 1915.4, 1819.4, 1799.5 | 85.4, 89.6, 90.9 | 5.5 | 10.6, 11.4, 12.4 |
| ss_m40 | 1428.8 | 1504.1, 1460.0, 1428.8 | 108.3, 112.6, 114.5 | 6.3 | 9.3, 11.0, 11.2 |
| ff_105 | 1989.5 | 2061.9, 2018.1, 1989.5 | 79.0, 80.6, 81.9 | 3.0 | 11.9, 12.6, 13.8 |
| sf_m40 | 2269.4 | 2482.8, 2408.0, 2269.4 | 65.9, 67.7, 71.5 | 5.7 | 6.8, 7.2, 7.8 |
| fs_105 | 1293.2 | 1324.2, 1301.8, 1293.2 | 122.7, 125.3, 126.1 | 3.4 | 16.0, 17.8, 18.6 |

These figures are from the first drawn array, with aout and rbus held by ideal 0.6 V sources in the bench. With the readout amplifier holding them (and 2 pF on aout), the read bus below the switches and the T read switch, the same bench gave 1639.4 MHz at tt, 1305.5 at ss_m40, 1820.9 at ff_105, 2061.0 at sf_m40 and 1191.6 at fs_105 (`signoff run signoff/sampling_array.toml`, commit 02bc043).

Cell 16 is within 1 MHz and 0.12 ps of cell 1 at every corner and level, and the lowest bandwidth is at 1.2 V at every corner. With wr16 itself returned along the row, tt gave 1792.1 MHz and ss_m40 1425.3 MHz. The top bus has since lost the 5.9 fF it had to that line, so the bandwidth rose slightly.

## Failures met on the way

| Failure | Cause | Fix |
|---|---|---|
| LVS: inputs of the mode-logic gates unmatched | a via1 whose centre fell on a 2.5 nm half step lost its cut when Magic snapped it to the grid | contact centres are rounded to 5 nm |
| capm.2b_a (KLayout) and capm.11 (Magic): metal3 within 1.2 and 1.34 um of a bottom plate, 18 and 72 errors | the read bus ran 0.8 um below the plates | the read bus moved down to 1.35 um from the plate extension |
| m1.6 and met1.6: metal1 area under 0.083 um2, 173 and 519 errors | unused gate pads of the generated transistors and single contact pads | each unused pad is widened or barred, and contact pads grew to 0.26 x 0.34 um |
| m1.2 and met1.2: metal1 spacing, 12 and 86 errors | the bar over the bottom gate pads of the input-end devices missed the pad positions that the generator uses for HV and 0.35 um devices, and it left notches | one bar covers every pad position, and the pfet well tie moved left of the gate pads |
| m2.2 and met2.2: metal2 spacing, 19 and 186 errors | logic tracks at 9.0 um met the vdd contacts of the pfet sources | the supply contacts moved to the strip ends and the tracks stay below 8.7 um |
| m3.6 and met3.6: metal3 area, 3 and 9 errors | isolated metal3 pads in the supply via stacks and one short track | stacks get a 0.5 um pad and tracks a length of at least 0.8 um |
| skew_systematic: wr15 to wr16 about 200 ps longer than the other intervals, 43.6 ps rms at tt | wr16 itself ran back along the row to the boost gate and carried 26.0 fF | wr16 is buffered beside cell 16 and the copy returns through the logic row (see Write line 16) |
