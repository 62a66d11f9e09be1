# Held-sample rate

When write switch i opens, its cell stops loading the top bus, so the lag (50 ohm + R_in) C_bus shrinks from one cell to the next. The held samples then run slower than the write lines that the servo and the f_s row measure. The `transfer` bench measures this on held samples.

## Measurement

After its five DC levels the bench captures a sixth burst while the source ramps from 0.6 V to 1.2 V through 50 ohm, from 2 ns before the trailing edge of A_in to 26 ns after it (21.4 mV/ns), and reads it out like the levels. `scripts/cells.py transfer` fits each cell's own line (gain and intercept) over the five DC levels of the same run, converts the cell's ramp reading back to an input, and takes the instant at which the source had that value. It also finds the fall of wr1 to wr16 through half the supply in the ramp's burst.

| Figure | Meaning |
|---|---|
| held_rate_gsps | 15/(t16 - t1) of the cell instants |
| write_rate_gsps | 15/(t16 - t1) of the write-line falls |
| held_rate_ratio | held over write rate |
| instant_ns_cellN, wr_fall_ns_cellN | instant and write-line fall of cell N after the fall of wr1 |
| instant_error_ps_cellN, instant_error_rms_ps | instant about the straight line through all 16 |

The chain runs at a fixed bias (vctrl held at vb, trim code 1000), so neither rate is 1 GS/s at the outer corners. Only the ratio is meant to be compared with the f_s budget. A cell whose reading falls within 2% of either end of the ramp fails the measurement. A reading error of 0.1 mV moves an instant by about 5 ps.

The ramp capture adds one readout, about a fifth, to the bench's simulation time.

## Results

Every figure is from the schematic, by `signoff sim signoff/holdbank.toml transfer` on commit 73d1186 (the bootstrapped switch of commit 768b85d).

| Corner | held_rate_gsps | write_rate_gsps | held_rate_ratio | instant_error_rms_ps | gain_spread_pct | nonlinearity_pct |
|---|---|---|---|---|---|---|
| tt | 1.29207 | 1.29716 | 0.99608 | 18.60 | 0.0058 | 0.0100 |
| tt, plain M_in | 1.28940 | 1.29737 | 0.99386 | 17.97 | 0.0068 | 0.0117 |

The row for the plain M_in comes from the same deck run with plain ngspice, with the sampling_array subcircuit of commit 0abc378 in place of the new one.

At tt the chain runs at about 0.77 ns per element at its fixed bias. Each cell samples about 0.21 to 0.26 ns before its write line falls through half the supply, and this lead shrinks by about 3 ps per interval from cell 1 to cell 16, which is the effect described above. With R_in now near 12 ohm, most of what remains is the 50 ohm source resistance times the capacitance of each opened cell, so a lower R_in cannot remove it. The errors about a line (from -23 ps to +38 ps) follow the same bow as the write lines themselves, which comes from the chain and not from the input path.

The bootstrapped switch moved the ratio from 0.99386 to 0.99608 at tt. The ramp capture was run at tt only, so this note has no figure from the outer corners. The run took about 19 minutes of ngspice CPU time on a shared machine, against about 11 minutes for the bench before the ramp and the bootstrapped switch were added, so its share of the CI time must be measured again on a quiet machine.
