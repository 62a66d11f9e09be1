# Delay chain trim range

## Failure

At the crossing ff, 1.62 V, 105 C with low passives the channel did not lock. The trim search ended at code 0, the slow end of the range, where the chain still ran 2.32 ns short of 16 ns (1.173 GS/s), and vctrl stayed at 0.597 V for every pair after the handover (`lock` at ff_105_1v62 of `sweeps/crossed.toml`, commit 306488a).

## Cause

The trim range did not reach that crossing. With vctrl at vb, the skew deck held at codes 0, 2 and 15 gave these element periods (commit 3dd57bb, copies of the `skew` deck at each corner with the trim pins changed, no mismatch):

| Corner | Code 0 | Code 2 | Code 15 |
|---|---|---|---|
| ff_105_1v62 | 852.3 ps | 738.8 ps | 376.2 ps |
| tt | 1141.4 ps | 1028.9 ps | 585.2 ps |
| ss_m40 | 1561.9 ps | 1434.5 ps | 957.0 ps |
| ss_m40_1v98 | 1528.0 ps | 1392.7 ps | 881.4 ps |

The servo could not make up the 15% that was left, because the phase detector treats a pair whose error is longer than its pulse bound as a lone edge and does not share it. The `pd_lone` bench now prints that bound (bound_tap_ns, bound_ref_ns). It is 1.95 ns at ff_105_1v62 and 4.64 ns at ss_m40_1v98, 2.44 ns at ff_105 and 4.52 ns at ss_m40 (`pd_lone` at the five corners and the crossings, commit 3dd57bb with the bound measures). A pulse bound longer than the worst residual at every corner would have to stay under the 6 ns of the lock bench's early A_ref at ss_m40_1v98 as well, and with a spread of 2.4 times over the corners and crossings, no capacitor meets both. The bound is kept, and the trim range is moved so that the search leaves a residual far inside it.

## Fix

The base current falls from 3.8/1 to 3.16/1 (about 16 uA) and each trim unit rises from 0.47/2 to 0.47/1.55 (about 1.5 uA), so code 0 is slower and code 15 still reaches ss_m40. A fit of period = a + b / (1 + k code) to the three codes of each corner chose the two sizes. With the new sizes the same deck gave 1011.0 ps at code 0 at ff_105_1v62 and 948.9 ps at code 15 at ss_m40 (code 15 at ss_m40_1v98: 870.6 ps; tt: 1320.3 ps at code 0 and 568.5 ps at code 15).

## Results

`signoff sim signoff/holdbank.toml lock` at the five corners and `signoff sim sweeps/crossed.toml lock --corner ff_105_1v62,ss_m40_lowrc`, on the working tree of commit b273627 (the sizes above, the lock bench with device bypass and a 10 ns maximum step):

| Corner | fs_ghz, worst | fs_locked_ghz | trim_code | lock_error_ps | lock_time_us |
|---|---|---|---|---|---|
| tt | 1.0064 | 1.0044 | 4 | -46.3 | 1.045 |
| ss_m40 | 0.99096 | 0.99118 | 13 | 189.7 | 1.045 |
| ff_105 | 1.0055 | 1.0019 | 6 | -61.5 | 1.045 |
| sf_m40 | 1.0034 | 1.0034 | 4 | -39.5 | 1.045 |
| fs_105 | 0.99524 | 0.99573 | 3 | 103.4 | 1.045 |
| ff_105_1v62 | 1.0063 | 1.0017 | 0 | 2.6 | 1.045 |
| ss_m40_lowrc | 0.9892 | 0.99018 | 11 | 205.9 | 1.045 |

The crossing ff_105_1v62 now locks, with its search residual about 1% of 16 ns, far inside the 1.95 ns bound. Before the change the five corners gave 0.9917 to 1.0049 GS/s, and ss_m40_lowrc gave 0.9927; both ends now sit about 0.1 points further out, and the worst, ss_m40_lowrc, keeps 0.9% to the row. At tt the search now ends at code 4, so the skew bench holds code 4. The chain's power during calibration at tt went from 148.9 uW (`lock` at tt on commit 3dd57bb) to 148.5 uW.

The trim search against the fixed-bias reference chain (`make lock-search`) was started at tt, ss_m40, ff_105_1v62 and ss_m40_1v98 before the change and stopped at its 30 minute time-out with seven other runs on the machine, so it gave no figures. After the change it ran at three corners with only those three runs on the machine (`signoff sim signoff/holdbank.toml lock_search --corner tt,ss_m40` and `signoff sim sweeps/crossed.toml lock_search --corner ff_105_1v62`, commit 3f7aae9):

| Corner | search_mismatches | trim_code (fixed_code) | trim_lsb_pct, largest step | trim_lsb_found_pct | period_code0_ps | period_code15_ps |
|---|---|---|---|---|---|---|
| tt | 0 | 4 (4) | 7.89 | 6.48 | 1324.5 | 572.0 |
| ss_m40 | 0 | 13 (13) | 5.80 | 3.28 | 1793.4 | 953.6 |
| ff_105_1v62 | 0 | 0 (0) | 10.06 | 10.06 | 1014.4 | 367.4 |

The search decides every bit as the fixed-bias reference does. The largest step between two codes is 7.9% at tt and 10.1% at ff_105_1v62, against the plan's 6%. The search keeps the highest code whose chain is not early, so its residual lies between zero and one step on the slow side, at most 1.6 ns at ff_105_1v62 against a 1.95 ns bound there; at that crossing code 0 itself sits 1.4% slow, so the servo takes up 0.23 ns. `lock_search` was not run at ss_m40_1v98 or at the other corners after the change.
