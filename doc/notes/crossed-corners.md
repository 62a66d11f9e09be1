# Crossed corners

The locked corners pair slow transistors with low supply and cold, and fast transistors with high supply and heat. The specification's ranges also allow the crossings below, and `make crossed` runs the shortest bench of each block at each of them (sweeps/crossed.toml, kept out of CI). The skew bench runs there without mismatch, at a fixed trim code (2 until commit b273627, 4 after it) and vctrl at vb, so its period is not 1 ns away from tt and its residual is the systematic part only.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_105_1v62 | ff | 1.62 V | 105 C | low |
| ss_m40_1v98 | ss | 1.98 V | -40 C | high |
| ss_m40_lowrc | ss | 1.62 V | -40 C | low |
| ff_105_highrc | ff | 1.98 V | 105 C | high |
| ss_105_1v62 | ss | 1.62 V | 105 C | high |
| tt_1v62, tt_1v98 | tt | 1.62 V, 1.98 V | 27 C | nominal |
| tt_m40, tt_105 | tt | 1.8 V | -40 C, 105 C | nominal |

## Results on the first cut

Every figure is from `signoff sim sweeps/crossed.toml bandwidth amp_loop skew readout lock` on commit 48dabb5, on the schematics of all four leaves. The ss_105_1v62 crossing was added after that run, from a case of the design review, and was run on the same circuit with bandwidth, amp_loop and skew only.

| Crossing | bw_mhz | phase_margin_deg | settle_ns | fs_ghz | lock_time_us | trim_code | skew_rms_ps, no mismatch |
|---|---|---|---|---|---|---|---|
| ff_105_1v62 | 936.7 | 64.2 | 33.6 | 1.0135 | 1.045 | 0 | 22.0 |
| ss_m40_1v98 | 976.9 | 71.0 | 33.0 | 1.0064 | 1.045 | 11 | 35.4 |
| ss_m40_lowrc | 915.1 | 64.1 | 30.6 | 0.9949 | 1.045 | 11 | 27.0 |
| ff_105_highrc | 931.3 | 78.6 | 32.5 | 0.9815 | 1.045 | 7 | 61.3 |
| ss_105_1v62 | 601.1 | 75.8 | not run | not run | not run | not run | 20.9 |
| tt_1v62 | 829.7 | 71.7 | 33.8 | 1.0045 | 1.045 | 1 | 21.9 |
| tt_1v98 | 1070.7 | 72.0 | 32.2 | 0.9972 | 1.045 | 5 | 40.0 |
| tt_m40 | 1079.3 | 71.4 | 32.2 | 1.0057 | 1.045 | 5 | 31.4 |
| tt_105 | 840.3 | 70.9 | 32.5 | 0.9936 | 1.045 | 1 | 28.2 |

No block stopped working and no row was missed at any crossing, so no crossing is kept as a row of its own. Three cases come closest and are watched after every change of the chain or the input switch:

- ff_105_highrc gives 0.9815 GS/s, 0.15% inside the f_s row. It is the fast element 1 of the first cut, made worse by the high passives, which slow the vctrl converter and the elements (1.46 ns at code 2).
- ff_105_1v62 locks at trim code 0, the slow end of the trim range, because the chain runs at 0.73 ns at code 2 there. The servo covered the rest, but the trim range has no code left at that end.
- ss_105_1v62 gives the lowest input bandwidth of any corner or crossing, 601 MHz, because M_in's mobility falls with heat while its threshold gains little at 1.62 V.

## Results after the repairs

The crossings were run again on the repaired design: both lead elements, the bounded pump, the bootstrapped input switch and the drawn array with its read bus below the switches, simulated from its extracted layout. The figures are from `signoff sim sweeps/crossed.toml bandwidth skew pd_lone lock` on commit 99fac6a with the crossed configuration of commit 7e33e69. The T read switch came after this run, and it does not change these benches. The lock runs of that sweep were stopped before they finished, to leave the machine to the sign-off run. The lock bench was then run alone at the three crossings that the detector's static offset and the first cut point to, and amp_loop at every crossing, on commit 306488a, which has the T read switch (`signoff sim sweeps/crossed.toml lock --corner CROSSING` and `... amp_loop`). The lock bench was not run after the repairs at the other six crossings, and readout not at any; both were run after the trim change (the last section).

| Crossing | bw_mhz | Cell 1 lag change (ps) | skew_rms_ps, no mismatch | period_ps at code 2 | Detector gain (mV/ns) | Detector static offset (ps) |
|---|---|---|---|---|---|---|
| ff_105_1v62 | 1634.8 | 2.9 | 35.7 | 731.2 | 81.7 | -2.9 |
| ss_m40_1v98 | 1586.2 | 6.2 | 34.3 | 1391.3 | 49.5 | 65.7 |
| ss_m40_lowrc | 1642.2 | 6.0 | 26.0 | 1315.0 | 52.8 | -202.4 |
| ff_105_highrc | 1464.0 | 3.4 | 56.1 | 1446.4 | 74.0 | 65.5 |
| ss_105_1v62 | 1179.6 | 5.9 | 43.9 | 992.9 | 52.9 | -135.4 |
| tt_1v62 | 1494.2 | 5.2 | 44.5 | 965.5 | 62.8 | -70.0 |
| tt_1v98 | 1704.4 | 5.6 | 39.5 | 1182.5 | 67.0 | 61.1 |
| tt_m40 | 1762.6 | 5.8 | 27.7 | 1157.8 | 59.9 | 42.0 |
| tt_105 | 1529.6 | 4.5 | 51.6 | 994.5 | 67.6 | 45.7 |

The bandwidth row holds with more than twice its limit everywhere, and the bootstrapped switch keeps cell 1's lag change under 7 ps at every crossing (the design target is 15 ps). The systematic skew misses the 5 ps stretch row at every crossing, as at the locked corners, because the five-transistor element is back in the chain.

The detector's static offset is the figure to watch. It moves 16 T directly, and at ss_m40_lowrc it reaches -202 ps, 1.3% of 16 ns, against the 1% design target for f_s. ff_105_highrc was the closest crossing of the first cut (0.9815 GS/s).

amp_loop gave a phase margin of 64.3 deg at ff_105_1v62, 71.1 at ss_m40_1v98, 64.2 at ss_m40_lowrc, 78.7 at ff_105_highrc, 75.8 at ss_105_1v62, 71.8 at tt_1v62, 72.0 at tt_1v98, 71.5 at tt_m40 and 71.0 at tt_105, every time in the reset loop. The row needs 60 deg, and the 65 deg design target is missed at ff_105_1v62 and ss_m40_lowrc, as at ff_105.

| Crossing | fs_ghz, worst | fs_locked_ghz | lock_time_us | trim_code | lock_error_ps |
|---|---|---|---|---|---|
| ff_105_highrc | 1.0039 | 1.0017 | 1.045 | 7 | -56.1 |
| ss_m40_lowrc | 0.9927 | 0.9933 | 1.045 | 11 | 154.6 |
| ff_105_1v62 | 1.173, no lock | 1.173 | none | 0 | |

On commit 306488a, ff_105_1v62 failed. The trim search ended at code 0, the slow end of its range, where the chain still runs at 1.173 GS/s, so tap falls about 2.4 ns before ref. The first cut covered that with the servo (1.0135 GS/s at code 0). The bounded pump does not: each latch's pulse ends about 3 ns after it starts, and a pair whose first pulse timed out is never shared onto C_s, so with the error near the bound and the offset between both lead paths on top, no pair reaches vctrl. It stayed at 0.597 V for the 20 pairs after the handover, and f_s never settled.

## Pulse bound and trim range

The `pd_lone` bench now prints the detector's pulse bound, the time from a latch setting to its time-out. On the phase_detector schematic of commit 3dd57bb, which commit b273627 leaves as it was, with that measure (`signoff sim sweeps/crossed.toml pd_lone` and `signoff sim signoff/holdbank.toml pd_lone`):

| Corner or crossing | bound_tap_ns | bound_ref_ns | static_ps | lone_ref_mv |
|---|---|---|---|---|
| tt | 3.06 | 2.99 | 43.4 | -1.31 |
| ss_m40 | 4.52 | 4.42 | -207.0 | -0.86 |
| ff_105 | 2.44 | 2.37 | 66.7 | -1.69 |
| sf_m40 | 3.23 | 3.13 | 34.4 | -2.06 |
| fs_105 | 2.70 | 2.67 | -78.5 | -0.55 |
| ff_105_1v62 | 1.95 | 1.93 | -2.9 | -1.01 |
| ss_m40_1v98 | 4.64 | 4.53 | 65.7 | -1.37 |
| ss_m40_lowrc | 3.32 | 3.24 | -202.4 | -1.11 |
| ff_105_highrc | 3.37 | 3.27 | 65.5 | -1.35 |
| ss_105_1v62 | 3.19 | 3.14 | -135.4 | -0.84 |
| tt_1v62 | 2.85 | 2.80 | -70.0 | -1.03 |
| tt_1v98 | 3.33 | 3.23 | 61.1 | -1.62 |
| tt_m40 | 3.44 | 3.35 | 42.0 | -1.34 |
| tt_105 | 2.74 | 2.68 | 45.7 | -1.22 |

The bound spans 2.4 times, so a longer bound that covers the 2.32 ns residual at ff_105_1v62 would pass 6 ns at ss_m40_1v98, where the lock bench's early A_ref must still be discarded. The trim range was moved instead (see the note on the trim range), and on commit b273627 the lock bench gave:

| Crossing | fs_ghz, worst | fs_locked_ghz | lock_time_us | trim_code | lock_error_ps |
|---|---|---|---|---|---|
| ff_105_1v62 | 1.0063 | 1.0017 | 1.045 | 0 | 2.6 |
| ss_m40_lowrc | 0.9892 | 0.9902 | 1.045 | 11 | 205.9 |

ff_105_1v62 now locks. ss_m40_lowrc is the closest, 0.9% inside the f_s row, from the detector's static offset of -202 ps there.

The readout bench, in its present form (tight tolerances, commit b273627), at every crossing (`signoff sim sweeps/crossed.toml readout`):

| Crossing | settle_ns |
|---|---|
| ff_105_1v62 | 27.94 |
| ss_m40_1v98 | 30.35 |
| ss_m40_lowrc | 27.72 |
| ff_105_highrc | 24.91 |
| ss_105_1v62 | 29.19 |
| tt_1v62 | 30.22 |
| tt_1v98 | 26.80 |
| tt_m40 | 28.73 |
| tt_105 | 26.53 |

The lock bench at the other seven crossings on commit b273627 (`signoff sim sweeps/crossed.toml lock --corner ...`):

| Crossing | fs_ghz, worst | fs_locked_ghz | lock_time_us | trim_code | lock_error_ps |
|---|---|---|---|---|---|
| ss_m40_1v98 | 1.0066 | 1.0056 | 1.045 | 11 | -74.3 |
| ff_105_highrc | 1.0052 | 1.0034 | 1.045 | 8 | -84.1 |
| ss_105_1v62 | 0.99718 | 0.9973 | 1.045 | 4 | 98.8 |
| tt_1v62 | 0.9984 | 0.99845 | 1.045 | 3 | 63.9 |
| tt_1v98 | 1.0065 | 1.0045 | 1.045 | 6 | -66.1 |
| tt_m40 | 1.0037 | 1.0029 | 1.045 | 6 | -33.0 |
| tt_105 | 1.0041 | 1.0016 | 1.045 | 3 | 0.2 |

Every crossing locks within 1.5 us and meets the f_s row, and no crossing misses a row in the benches run there, so none is kept as a row of its own. The closest is ss_m40_lowrc at 0.9892 GS/s. The transfer, pedestal and capture benches were not run at the crossings.

## What failed at the crossings

One crossing failed a row: ff, 1.62 V, 105 C did not lock on commit 306488a (1.173 GS/s at trim code 0, because the bounded pump discarded every pair), and the trim range moved in commit b273627 mended it (1.0063 GS/s at code 0). No block stopped working at any other crossing. The move of the trim range covers the case but not its cause, a pair beyond the pump bound that is never shared, which stands as the lock fault F11 of the design review and in `signoff/pending` (lock_pull_in).

The lock sequence now runs in the capture bench of the sign-off. The `lock` bench of the servo channel stays, for `make crossed`, with the same pairs but without the channel's readout, and the runs above were made with it.
