# Readout amplifier loop gain

The `amp_loop` bench measures the return ratio of the amplifier with its real feedback. The loop is never opened. The bench drives vb with an AC source and takes H = v(rbus) / v(vb), and T = H / (1 - H) is exact because vb reaches the loop only at the gate of M2. Every case uses the sampling_array schematic, the 2 pF pin load and the next stages of nbias and ptr_clk.

| Case | Configuration | Feedback |
|---|---|---|
| write | read_mode low, M_rst closed, M_out open | follower into 2 pF |
| reset | read_mode and rd_clk high, M_rst and M_out closed | follower into 2 pF and the top bus |
| read | rd_clk low, cell 1 on the read bus, out at 0.6 V | cell capacitor between top bus and read bus |
| read high | as read, out at 1.2 V | as read |

In the read cases the cell leaves no DC path, so a 1 PH inductor from out to the read bus sets the operating point, with a 0.6 V source in series for the second case. The inductor is open above a few hertz. Reset figures are the worse of write and reset, read figures the worse of the two read cases.

## Results

The figures are from the `amp_loop` bench on the readout_amp schematic.

| Corner | crossover_reset_mhz | pm_reset_deg | crossover_read_mhz | pm_read_deg | dc_gain_db | phase_margin_deg |
|---|---|---|---|---|---|---|
| tt | 145 | 72.0 | 45.9 | 88.1 | 87.4 | 72.0 |
| ss_m40 | 184 | 74.5 | 49.9 | 86.7 | 54.8 | 74.5 |
| ff_105 | 124 | 64.9 | 40.5 | 86.2 | 58.0 | 64.9 |
| sf_m40 | 183 | 65.6 | 56.6 | 84.1 | 71.1 | 65.6 |
| fs_105 | 109 | 78.4 | 35.1 | 88.9 | 42.4 | 78.4 |

The write case alone gives 67.2 to 81.0 degrees, so the top bus behind M_out costs about 2 degrees. The read crossover is about a third of the reset crossover, so the feedback factor in read is near 0.3 rather than the 0.4 of the plan, because the input pair adds its gate capacitance to the read bus.
