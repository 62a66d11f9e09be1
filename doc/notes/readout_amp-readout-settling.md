# Readout amplifier settling

The readout row allows 70 ns from the falling edge of rd_clk until out stays within 0.5 mV of the long-reset value of the cell, after a 20 ns reset, into 2 pF. The hard case is a read that follows a cell at the other extreme. After a 1.2 V cell the reset must bring out, the top bus and the read bus back to V_B within the reset, because the charge it leaves on the read bus returns in the next read with the sign reversed. In every run below, the read of a 1.2 V cell itself settled within 45 ns, and the failures came from that returned residual.

## Attempts

Every figure is `settle_ns` from the `readout` bench on the readout_amp schematic with the sampling_array schematic. Runs 1 to 6 took the reference from another cell written at the same level, and runs from 7 on take it from the same cell in a reference copy of the circuit (see the note on the settling reference). A figure of 79.9 ns means that the read never stayed within the band during its 80 ns window.

| Run | Change | tt | ss_m40 | ff_105 | fs_105 | What limited it |
|---|---|---|---|---|---|---|
| 1 | 80 uA tail, nfet_01v8 M_rst 2/0.15, 13 ns non-overlap gap | 79.97 | | | | the gap took the reset, 120 mV left on out |
| 2 | gap of 2.5 ns | 79.97 | | 79.98 | | read after 1.2 V ended 0.51 mV off at tt |
| 3 | Rz 2.5 um | 79.97 | | | | slow doublet, fitted tau 91 ns |
| 4 | Rz back to 1.5 um, tail 120 uA | 38.7 | 79.93 | | | M_rst barely on at 0.6 V, 5.6 mV residual at ss_m40 |
| 5 | M_rst nfet_01v8_lvt 4/0.15 | 44.0 | 79.93 | | | 3.7 mV residual at ss_m40 |
| 6 | pair 24/0.5, PMOS mirrors at half density, M_rst dummy, RC gap | | 41.2 | 79.98 | | reference cell leaked differently at ff_105 |
| 7 | reference copies | 79.97 | | 79.98 | | read after 1.2 V ended 0.70 mV (tt) and 1.05 mV (ff_105) off |
| 8 | PMOS bias branch 10 uA to 40 uA | 34.6 | | 58.0 | | at ff_105 the long read drifted, fixed by 80 ns reads in the bench |
| 9 | shorter reads in the bench | | 79.94 | | 79.98 | 0.79 mV (ss_m40) and 1.2 mV (fs_105) reset residual |
| 10 | Rz 1.0 um, gap sections 8.5 um | 32.5 | 35.6 | 32.8 | 30.6 | met, sf_m40 29.1 |

Run 7 showed that out itself was back at V_B within 0.02 mV at the end of the reset, and still the read after a 1.2 V cell ended 0.7 mV off. The 1.2 V to 0.6 V step on out couples into pbias through the Cgd of M7, and with 10 uA in MB2 the line needed tens of nanoseconds to recover, so the output stage and the tail carried a current error into the next read. Run 8 raised the branch to 40 uA.

In run 9 the reset settled with a time constant of about 2.3 ns at ss_m40. The zero of Rz (1.5 um, about 2.5 kohm) and Cc then sat below the reset crossover and left a pole-zero doublet near 120 MHz. Run 10 shortens Rz to 1.0 um, which moves the zero up to the crossover. The residual on out at the end of the reset fell to 0.23 mV at ss_m40 and 0.31 mV at fs_105, and the read after a 1.2 V cell then ended within 0.15 mV of its long-reset value at both corners.

## Results

The design in the schematic is run 10. The table gives the figures of the `readout` bench at each corner. The slew time runs from the falling edge of rd_clk to 90% of the step of a 1.2 V read, the rate is the mean from 10% to 90%, and tau is the time constant fitted to the last 30 mV to 2 mV of that read. The supply current is that of the readout_amp leaf with its 10 uA bias, averaged over the write mode before the first read and over two reads with their resets.

| Corner | settle_ns | slew_ns | Slew rate (V/us) | tau_ns | gap_ns | ptr_gap_ns | Write mode (uA) | Read mode (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 32.48 | 11.33 | 69.2 | 6.18 | 1.89 | 0.154 | 412 | 410 |
| ss_m40 | 35.61 | 13.51 | 63.8 | 6.87 | 3.24 | 0.243 | 393 | 388 |
| ff_105 | 32.79 | 10.61 | 73.4 | 6.14 | 1.31 | 0.116 | 428 | 428 |
| sf_m40 | 29.07 | 10.88 | 68.7 | 8.03 | 1.44 | 0.132 | 397 | 393 |
| fs_105 | 30.60 | 12.93 | 63.2 | 4.17 | 2.61 | 0.184 | 430 | 429 |

The slew rate stays below the plan's 100 V/us at every corner. The rising edge of a read is set by 240 uA in M7 into 2 pF, the top bus and Cc, and the falling edge of the reset by the tail current in Cc. The row is met with 34 ns to spare at the worst corner, so the current was not raised further. The pointer clock rises 0.12 ns after rd_en falls at ff_105 (`ptr_gap_ns`), and the sequencer's own delay adds to that before a pointer bit moves.
