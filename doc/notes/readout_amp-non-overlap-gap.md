# Readout amplifier non-overlap gap

The non-overlap generator must keep rst and rd_en at least 1 ns apart at ff_105, in both directions. Every nanosecond of gap is also taken from the 20 ns reset and from the read, and while neither switch is closed the amplifier runs open loop and its output drifts. The gap should therefore be only a little above 1 ns at ff_105 and grow as little as possible at the slow corners.

## Attempts

The gap is `gap_ns` from the `readout` bench, the smaller of the rst-to-rd_en and rd_en-to-rst delays measured at half the supply, on the readout_amp schematic.

| Attempt | Delay element in each direction | tt | ff_105 | ss_m40 |
|---|---|---|---|---|
| 1 | two inverters of L = 2 um, each into a 5 x 5 um MIM capacitor | 13.3 ns | not run | not run |
| 2 | the same with L = 0.8 um and 3 x 3 um capacitors | 2.51 ns | 1.62 ns | not run |
| 3 | the same with L = 0.7 um | 2.22 ns | not run | 4.61 ns |
| 4 | two RC sections, 10 um of res_high_po_0p35 into a 5 x 5 um MIM capacitor, between inverters | 1.98 ns | 1.40 ns | 3.41 ns |
| 5 | the same with 8.5 um of resistor | 1.89 ns | 1.31 ns | 3.24 ns |

Attempt 1 took 13 ns of the 20 ns reset at tt. The reset then left 120 mV on out, and the read that followed ended 110 mV away from its long-reset value. The long-channel inverters of attempts 2 and 3 spread by a factor of 3.3 between ff_105 and ss_m40, so a gap sized for ff_105 cost 4.6 ns of reset at ss_m40, where the reset is slowest. Attempts 4 and 5 use poly resistors and MIM capacitors, whose delay follows the resistor and capacitor corners and not the transistor corner. Their spread is 2.4 between ff_105 and ss_m40, because ss_m40 also takes the high resistor and capacitor corner. Attempt 5 is the design in the schematic, and it gives 1.44 ns at sf_m40 and 2.61 ns at fs_105.
