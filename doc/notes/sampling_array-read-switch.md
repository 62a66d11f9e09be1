# Sampling array read switch

Each cell reads through a T switch. MR1 and MR2 are in series from the bottom plate to the read bus rbus, and their common node m is tied to vc by the shunt MS while the cell is idle. The coupling from a floating bottom plate then lands on m, which sits on a quiet reference, and only a small residue reaches rbus, the amplifier's virtual ground.

| Device | Type | W/L (um) | Drain, gate, source, body | Role |
|---|---|---|---|---|
| MR1 | nfet_01v8 | 1.3/0.15 | bottom, rd, m, vss | read switch, plate side |
| MR2 | nfet_01v8 | 1.3/0.15 | m, rd, rbus, vss | read switch, bus side |
| MS | nfet_01v8 | 0.42/0.15 | m, rd_n, vc, vss | holds m on vc while the cell is idle |

The series pair is twice as wide as the old single 0.65/0.15 um switch, so its on-resistance stays near that of the old switch. One 0.65 um device is about 20 kohm at ss_m40, and two of them in series would add a pole that costs the read loop 7 to 10 degrees of phase margin. MS carries no signal and is the smallest device.

m is tied to vc and not to vb. Charge dumped into vb, the amplifier's reference input, would reach the output, while vc only sets the level of the write switches.

## Gate order

rd_n is the output of the cell's read-line NAND gate and rd is the output of the inverter behind it, so rd_n is high whenever the cell is not selected. At the start of a read rd_n falls one inverter delay before rd rises, so MS opens before MR1 and MR2 close. This order was checked at tt, ff cold and ss hot, with no cross-conduction and no signal-dependent charge.

At the end of a read rd_n rises before rd falls, and for 24 to 45 ps MS, MR1 and MR2 are all on. By then the output has been sampled and rd_en has fallen, and vc equals vb in the channel, so the overlap moves no charge that matters. Note that if vc and vb are ever separated, this overlap will join them through the selected cell at the end of every read.

## Layout

MR1 and MR2 are drawn as one two-finger nfet_01v8 (1.3 um per finger) at the old read switch's place in each column of `layout/sampling_array.tcl`. Its left strip is the bottom plate, joined to the write drain and the bottom-plate strap. Its right strip is rbus, taken through a metal2 jog and a via2 onto a metal3 riser down to the read bus at y = 12.45 um. The middle strip is m. The bottom-plate via1 pad is at the top end of the left strip and the read-bus pad at the bottom end of the right strip, so m lies between them. With the two outer pads side by side they would add about 0.05 fF, as the via1 pads of the single switch did.

The kit generator puts the gate contact of the left finger at the bottom of the device and that of the right finger at the top. Both are barred in metal1 and the two bars are joined by a metal1 strip to the right of the device, beside the read-bus strip.

MS sits to the right of the pair, 7.5 um from the column's left edge, with m on metal2 to its drain. Its source goes down on metal1 to the vc rail at y = 11.55 um. rd_n is taken from the NAND output over the metal3 link in the logic row and up on metal2 beside the rd line, on the side away from the bottom-plate strap. Every column keeps the same orientation and the 8 um pitch, and every terminal of the dummy columns is tied to vss.

## Failure

With the single read switch, each of the 15 unselected bottom plates followed the output with k = 0.83 during a read and coupled to rbus by 0.195 fF. Of that, 0.12 fF was inside the 0.65/0.15 um switch, between its drain and source strips, and about 0.05 fF between the two via1 pads beside it. The read gain was about 1 - 15 k C_c / C with C = 47 fF, and the whole channel read a sine 5.67% small at tt (see the note on the sampling array read bus coupling).

## Extracted couplings

The figures are sums of the extracted capacitors between the two nets, from `signoff extract signoff/sampling_array.toml sampling_array` on commit 02bc043. The figures of the single switch are from the note on the sampling array read bus coupling.

| Coupling, per cell | Single switch (fF) | T switch (fF) |
|---|---|---|
| bottom plate to rbus, cells 2 to 15 | 0.195 | 0.0357 |
| bottom plate to rbus, cell 1 and cell 16 | | 0.0332, 0.0348 |
| bottom plate to its own m | | 0.222 |
| m to rbus | | 0.280 |
| m to vc, m to vss (wiring only) | | 0.087, 0.244 |

With 0.0357 fF the gain error estimate drops from 5.2% to about 0.95%. The rbus net carries 38.6 fF of wiring capacitance against 30.8 fF before, mostly from m, whose coupling to rbus loads the virtual ground with a capacitor to a quiet node.

## Figures

Every figure below is on the extracted array, with the readout amplifier, the delay chain and the phase detector from their schematics. The T switch figures are from commit 02bc043 and the single-switch figures from the same benches on its parent, commit 99fac6a.

| Figure | Single switch | T switch | Run |
|---|---|---|---|
| capture fit_amplitude_error_pct, tt | -5.67 | -2.31 | `signoff sim signoff/holdbank.toml capture --corner tt` |
| capture fit_residual_mv, tt | 1.12 | 1.12 | same run |
| capture power_mw, tt | | 1.029 | same run |
| amp_loop phase_margin_deg, worst | 64.9 (ff_105) | 64.9 (ff_105) | `signoff sim signoff/holdbank.toml amp_loop --corner tt,ss_m40,ff_105,sf_m40,fs_105` |
| readout settle_ns, ss_m40 | | 33.17 | `signoff sim signoff/holdbank.toml readout --corner ss_m40` |

The same bench with `--schematic` on commit 02bc043 gives a fitted amplitude error of -1.01% and a fit residual of 1.52 mV, close to the single switch on its schematic (-0.99%, 1.54 mV, commit d4afb05). The layout therefore still costs 1.3% of gain, of which the remaining 0.036 fF from each bottom plate to rbus accounts for about 0.95%. The rest is not explained by the couplings in the table above.

The amplifier's phase margin at each corner is given below. At every corner the lowest figure is that of the reset loop, and the read loop keeps at least 83 degrees.

| Corner | phase_margin_deg | pm_read_deg | crossover_read_mhz |
|---|---|---|---|
| tt | 72.1 | 87.7 | 46.5 |
| ss_m40 | 74.7 | 87.3 | 50.2 |
| ff_105 | 64.9 | 85.4 | 41.6 |
| sf_m40 | 65.6 | 83.5 | 58.5 |
| fs_105 | 78.4 | 89.4 | 34.9 |

The input bandwidth of the array, from `signoff run signoff/sampling_array.toml` on the same commit, is 1191.6 MHz at worst (fs_105), against at least 500 MHz. The row is listed in `signoff/pending`, because the readout amplifier in its bench has no layout and is simulated from its schematic. DRC, LVS and extraction pass, and the planted fault write_source_off_vc is still caught by LVS.
