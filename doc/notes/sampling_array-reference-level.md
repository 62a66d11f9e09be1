# Sampling array reference level

The sampling array runs with V_B = V_C = 0.6 V. Every write switch opens with its source at V_C, and during readout the amplifier forces the read bus, and so the bottom plate of the cell being read, to V_B. Both switches are nfet_01v8 devices of minimum length with their bodies at vss, so V_C is also their body bias when closed. The level must be low enough for both switches to conduct at ss_m40 and high enough that a floating bottom plate, which swings down to V_C - 0.6 V while other cells are read, does not leak away at ff_105 and fs_105.

## Switch window

The figures below come from the `switch_window` bench, run with `signoff sim` on the sampling_array schematic with a 7/0.15 um write switch and a 0.65/0.15 um read switch. On-resistance is taken at ss_m40 with 1 mV across the closed switch. Off-current is taken with the gate at 0 V and the plate 0.6 V below V_C, against vc for the write switch and against the read bus at V_B = V_C for the read switch.

| V_C (V) | Write R_on, ss_m40 (ohm) | Read R_on, ss_m40 (kohm) | Write I_off, ff_105 (pA) | Read I_off, ff_105 (pA) | Write I_off, fs_105 (pA) | Read I_off, fs_105 (pA) |
|---|---|---|---|---|---|---|
| 0.50 | 293 | 4.80 | 541 | 178 | 309 | 29.4 |
| 0.55 | 366 | 6.45 | 109 | 48.3 | 69.3 | 7.07 |
| 0.60 | 499 | 9.85 | 13.4 | 11.9 | 6.8 | 0.58 |
| 0.65 | 778 | 18.2 | 9.1 | 1.7 | 10.1 | 1.34 |
| 0.70 | 1499 | 42.9 | 14.7 | 1.1 | 14.9 | 1.94 |

The limits that bound the window are these:

- The write switch must keep R_w C_i at most 80 ps, which allows 1.38 kohm with the 58 fF that the cell has at the high capacitor corner. Every level up to 0.65 V meets it, and 0.6 V gives 29 ps.
- The read switch pole must stay ten times above a read loop crossover of 28 MHz. The 58 fF cell in series with about 150 fF on the read bus gives 42 fF, so R_on may not exceed 13.6 kohm. This holds up to about 0.62 V, and 0.6 V puts the pole at 390 MHz.
- Both switches together may leak about 30 pA, which moves a 50 fF cell by 1 mV over a 1.7 us readout. This needs V_C of at least 0.6 V at ff_105.

The window is therefore 0.60 to about 0.62 V with these switch sizes, and 0.6 V is used. The line level needs no bootstrapping.

## Droop

The `droop` bench writes every cell at 1.2 V, enters read mode with aout and the read bus held at V_B, and keeps every read line low, so each bottom plate floats near V_C - 0.6 V for 1.7 us. The write pedestal and the bottom-plate parasitics leave the plate a few millivolts above that level, and the bench prints where it sits. The runs were made on the sampling_array schematic with the sizes above.

| Corner | droop_mv | Plate (V) | pedestal_mv |
|---|---|---|---|
| tt | 0.001 | 0.016 | 60.9 |
| ss_m40 | 0.0002 | 0.020 | 51.2 |
| ff_105 | 0.68 | 0.003 | 79.1 |
| sf_m40 | 0.006 | 0.003 | 73.3 |
| fs_105 | 0.081 | 0.021 | 55.6 |

The pedestal is the drop of the bottom plate below V_C when the write switch opens. It raises every held sample by the same amount, so out should span about 0.65 to 1.28 V rather than 0.6 to 1.2 V. No readout through the amplifier was run with the array here.

The ff_105 figure is above the 0.3 mV droop budget in the Budgets section of the Holdbank architecture. The attempts that led to it, and the one measured way to meet the budget, are in the note on sampling array droop.

## Model bins

Note that the kit models nfet_01v8 in width bins, and the off-current at ff_105 does not scale with width. With the plate at 0 V and V_C at 0.6 V, a 5 um switch leaks 196 pA, a 6 um switch 50 pA and a 7 um switch 12.5 pA. The write switch is therefore 7 um wide, although 3 um would meet R_w C_i. These figures come from a DC run of single devices at ff_105 made outside `signoff sim`, and the `switch_window` bench covers only the chosen widths. If you change a switch width, rerun `switch_window` and `droop` and check the width against these figures.
