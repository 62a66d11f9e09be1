# Readout settling reference

The readout row compares each read with the long-reset value of the same cell. A first version of the `readout` bench took that value from another cell written at the same level and read after a long reset. At ff_105 this failed for a reason outside the amplifier. Cells that float for a microsecond at different plate voltages leak by different amounts, and out drifted by about 2 mV/us during a long read. The read of cell 3 after a 1.2 V cell then ended 1.2 mV above the value of cell 1, which was written at the same level (`readout`, ff_105, readout_amp schematic with the RC non-overlap delay), although the reset had returned out to within 0.06 mV of V_B.

A cell cannot simply be read twice, because every read adds its own switch charge to the cell and moves the next read of it by a pedestal of its own.

The bench now carries three copies of the array and amplifier. They are written alike and read in the same order. In the sequence copy, cell 3 follows cell 2 and cell 4 follows cell 3, each after a 20 ns reset. In each reference copy, one of those reads follows a 200 ns reset instead, and every earlier event comes 180 ns sooner, so the cell is read at the same instant and with the same history apart from the longer reset. The value at the end of that read is the long-reset value, and `scripts/settle.py` holds each read of the sequence copy to it. The price is three times the simulation time.
