# Sampling array layout

The sampling array is drawn by one Magic script, `layout/sampling_array.tcl`, which places every device with the kit's generators (`magic::gencell`, each transistor with its own guard ring) and draws every wire itself. `make layout` runs it and writes `build/layout/sampling_array.gds` and the .mag files beside it, and `make all` includes that target. `make layout-png` writes the plot below.

![Sampling array layout](../sampling_array_layout.png)

## Floorplan

The block is about 277 x 44 um. The 16 cells sit in one row at a pitch of 8 um, cell 1 next to the input end, with a dummy cell at each end. Every cell is drawn by the same procedure in the same orientation, so every cell sees the same buses and the same neighbours.

| Item | Layer | Place |
|---|---|---|
| top bus | metal4, 1 um wide | above the capacitors, one metal4 tab down to each top plate |
| read bus (rbus) | metal3, 0.8 um wide | below the capacitors, 1.35 um from their bottom plates |
| vc | metal1, 0.5 um wide | below the write switches |
| write lines wr1 to wr16 | metal2, vertical | from the top edge, across the top bus and the read bus, to each write gate |
| wr16 return | metal3 | along the top edge to the boost gate at the input end |
| ptr1 to ptr16 | metal2, vertical | from the bottom edge to each read-line NAND |
| rd_en | metal3 | along the logic row |
| vdd, vss | metal1 rails | along the logic row, the whole block |

Each column contains, from the bottom: its NAND and inverter (the read-line gate) in the logic row, the write switch MW (7/0.15 um, one finger, so it keeps the low-leakage model bin) and the read switch MR side by side, and the 4.85 x 4.85 um cap_mim_m3_1 above them. The bottom plate is reached on metal2 through a strip of metal3 added below the plate.

The input end holds, from left to right, CB (25 x 25 um, mirrored so that its bottom-plate strap faces away from the devices), the vss and vdd straps down to the logic rails, and one row of devices: MBC, MBT, MBG, MBL, MBP, MBN, MBV, MBS (10 fingers of 10 um), MIA, MIN, MIP, MOP and MOA. Gate nets run on metal3 rails below this row, and source and drain nets on metal4 rails above it. The break-before-make and boost logic (14 gates) sits in the logic row under the device row. Each gate is drawn from the transistors of its schematic symbol, with the same sizes, one finger each.

The dummies are shorted: every terminal of their transistors and both plates of their capacitors go to vss, so LVS drops them and the schematic carries no dummy.

## Ports

The ports follow the schematic's order: vin, vc, aout, rbus, wr1 to wr16, ptr1 to ptr16, rd_en, read_mode, vdd, vss. Each is labelled on metal in the top cell. The nets top and bottom1 to bottom16 are labelled too, so benches can probe them.

## Checks

The estimated wire capacitors left `xschem/sampling_array.sch` with the layout. The checks below were run on the layout of the commit that adds this note.

```
make all
signoff run signoff/sampling_array.toml -D worker=layout --only drc,lvs,pex
```

| Check | Result |
|---|---|
| DRC, kit KLayout deck | 0 errors |
| DRC, Magic full rules | 0 errors |
| LVS, Magic and netgen | match |
| Extraction (capacitance only) | 939.3 fF of wiring capacitance |
| Area | 12086 um2 |

Antenna and density rules are not run for this block.

## Wiring capacitance

Each figure is the sum of every extracted capacitor on the net, to any other net, from `signoff extract signoff/sampling_array.toml sampling_array`. The device capacitances (MIM, junctions, overlaps) are not in these figures.

| Net | Extracted (fF) | Old estimate (fF) |
|---|---|---|
| top | 106.3 | 100 |
| rbus | 30.8 | 50 |
| vin | 54.7 | 30 |
| aout | 8.3 | 20 |
| bottom1, bottom8 | 8.27 | 1 |
| bottom16 | 8.12 | 1 |
| wr1, wr8 | 2.3 | 3 |
| wr16 | 26.0 | 3 |

The bottom plates carry far more than the old 1 fF. About 3.0 fF of it is to the top bus, from the metal4 tab and the bus over the plate's edge, and so it adds to the sampling capacitor. The rest is about 2.2 fF to vss, 1.2 fF to vc (the parallel source and drain strips of MW), 0.7 fF to rbus, 0.4 fF to the cell's own write line and 0.3 fF to each neighbouring plate. Note that every plate also couples to the wr16 return line by about 0.2 fF. wr16 falls when cell 16 samples, after the other cells have opened, so this shifts every held sample by about the same amount (about 6 mV at 1.8 V on 58 fF) and adds to the common pedestal. wr16 carries 26 fF, mostly from its return line along the row.

## Bandwidth

The `bandwidth` bench was run on the extracted netlist at two corners, with `signoff sim signoff/sampling_array.toml bandwidth --corner ss_m40 -D worker=layout` and the same command at tt. The schematic figures are those of the note on the sampling array input switch, with the estimated wire loads.

| Corner | bw_mhz extracted | bw_mhz schematic | Cell 1 at 0.6, 0.9, 1.2 V (MHz) | Cell 1 lag at 0.6, 0.9, 1.2 V (ps) | R_in at 0.6, 0.9, 1.2 V (ohm) |
|---|---|---|---|---|---|
| ss_m40 | 1425.3 | 1420.3 | 1499.8 at 0.6 V | 108.6 at 0.6 V | 9.3 at 0.6 V |
| tt | 1792.1 | 1765.7 | 1907.4, 1812.1, 1792.1 | 85.7, 90.0, 91.2 | 10.6, 11.4, 12.4 |

At tt cell 16 gave 1912.6, 1816.7 and 1796.7 MHz, and the lag changed by 5.5 ps over the input range at both ends of the row. At ss_m40 only the figures listed were kept from the run. The lowest bandwidth is at 1.2 V in both runs. The extracted top bus is close to the 100 fF estimate and about a fifth of it couples to vin, which the source drives, so the bandwidth rises slightly. The other three corners were not run on the extracted array.

## Failures met on the way

| Failure | Cause | Fix |
|---|---|---|
| LVS: inputs of the mode-logic gates unmatched | a via1 whose centre fell on a 2.5 nm half step lost its cut when Magic snapped it to the grid | contact centres are rounded to 5 nm |
| capm.2b_a (KLayout) and capm.11 (Magic): metal3 within 1.2 and 1.34 um of a bottom plate, 18 and 72 errors | the read bus ran 0.8 um below the plates | the read bus moved down to 1.35 um from the plate extension |
| m1.6 and met1.6: metal1 area under 0.083 um2, 173 and 519 errors | unused gate pads of the generated transistors and single contact pads | each unused pad is widened or barred, and contact pads grew to 0.26 x 0.34 um |
| m1.2 and met1.2: metal1 spacing, 12 and 86 errors | the bar over the bottom gate pads of the input-end devices missed the pad positions that the generator uses for HV and 0.35 um devices, and it left notches | one bar covers every pad position, and the pfet well tie moved left of the gate pads |
| m2.2 and met2.2: metal2 spacing, 19 and 186 errors | logic tracks at 9.0 um met the vdd contacts of the pfet sources | the supply contacts moved to the strip ends and the tracks stay below 8.7 um |
| m3.6 and met3.6: metal3 area, 3 and 9 errors | isolated metal3 pads in the supply via stacks and one short track | stacks get a 0.5 um pad and tracks a length of at least 0.8 um |
