# Readout amplifier power

The plan gives the amplifier 0.60 mW and the bias master 0.05 mW at tt. The readout_amp leaf draws more than the sum of the two.

| Corner | Write mode (uA) | Read mode (uA) |
|---|---|---|
| tt | 412 | 410 |

The currents are `supply_write_ua` and `supply_read_ua` from the `readout` bench on the readout_amp schematic. They include the 10 uA that the host sources into ibias. At 1.8 V the leaf takes 0.74 mW, which is 0.09 mW over its share.

The design currents are 10 uA in the master diode, 40 uA in the PMOS bias branch, 120 uA in the tail and 200 uA in the output stage. Each step above the plan's first estimate was made to meet the readout row (see the note on readout settling). The tail went from 80 uA to 120 uA for reset speed, and the PMOS bias branch from 10 uA to 40 uA so that pbias recovers from an output step before the next read. The rest is mirror error, because MB1, M5 and M7 sit at higher drain voltages than their diodes. An operating point of the `amp_loop` deck at tt in write mode gives 44, 131 and 243 uA in them.

## Attempt to trim

MB1 was narrowed from 8 to 7 um and M7 from 320 to 272 um, which brings the output stage back to about 200 uA. The leaf then took 333 uA at tt (0.60 mW), and the readout row was met at every corner (`readout`: 39.3 ns at tt, 42.7 ns at ss_m40, 38.5 ns at ff_105, 33.8 ns at sf_m40, 41.3 ns at fs_105). The output pole moved down with the current, though, and `amp_loop` gave 60.4 degrees at ff_105 and 61.9 degrees at sf_m40. A longer Rz (1.2 and 1.35 um) recovered only 2 to 3 degrees at those corners. The trim was not adopted, because it leaves the phase margin row within half a degree of its limit before layout parasitics are added.

The whole IP stays within the specification's 1.5 mW if the other blocks keep to the plan (0.30 mW for the chain, bias, phase detector and array logic), which gives about 1.04 mW. Lowering the tail or the bias branch again would need a new set of `readout` runs at every corner.
