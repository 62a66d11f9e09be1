# Sampling array droop

A bottom plate that floats at V_C - 0.6 V loses charge through the write switch to vc and through the read switch to the read bus. Both switches are off with their gates at 0 V, but at ff_105 the plate acts as the source of each and the subthreshold current is tens of picoamperes. The `droop` bench measures the change in the voltage across each cell over a 1.7 us readout. The Budgets section of the Holdbank architecture allows 0.3 mV at ff_105 and fs_105. No specification row holds this figure directly.

## Attempts

Every figure below is `droop_mv` from the `droop` bench at ff_105 on the sampling_array schematic, with V_B = V_C = 0.6 V unless stated.

| Attempt | Write switch | Read switch | droop_mv at ff_105 |
|---|---|---|---|
| 1 | 8/0.15 um | 1.5/0.15 um | 1.10 |
| 2 | 8/0.15 um | 1/0.15 um | 0.79 |
| 3 | 5/0.15 um | 1/0.15 um | 5.59 |
| 4 | 7/0.15 um | 0.65/0.15 um | 0.68 |
| 5 | 7/0.15 um | 1/0.15 um, V_B = V_C = 0.65 V | 0.23 |

Attempt 3 failed because the kit models nfet_01v8 in width bins, and its 5 um device leaks about fifteen times more than its 7 um device when off at ff_105 (196 pA against 12.5 pA with the plate at 0 V and V_C at 0.6 V, in a DC run of single devices at ff_105 made outside `signoff sim`). It was fixed by keeping the write switch at 7 um, the narrowest width in the low-leakage bin. Attempt 4 narrows the read switch to 0.65 um, which still keeps its pole 14 times above the read loop crossover at ss_m40. It is the design in the schematic, and fs_105 gives 0.081 mV with it.

Attempt 5 was run outside `signoff sim`, on a copy of the droop deck with vc, aout, the read bus and the written level raised by 50 mV, and on a copy of the cell netlist with a 1 um read switch. It meets the budget, but it moves the reference of every block, and at 0.65 V the 0.65 um read switch rises to 18.2 kohm at ss_m40 and misses its pole limit. It was not adopted, and bandwidth, switch window and readout were not rerun at 0.65 V.

## Effect

The droop only acts while a plate sits well below V_C. In readout this is during reset for cells that hold a high input, about a fifth of the readout, and while a cell much higher than its neighbour is read. The same loss goes on between capture and the first read while vin sits far below a held level, so at ff_105 a wait of a few microseconds before readout costs a few millivolts on such a cell. At tt, where the mismatch runs are made, the figure is 0.001 mV.
