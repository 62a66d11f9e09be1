# Delay chain input edge time

The servo sets 16 T equal to the time from the falling edge of a_in to the rising edge of a_ref as the delay chain's first stages see them. a_in's falling edge passes the polarity gate's held-on transmission gate into the wr_en NAND, while a_ref's rising edge meets the polarity gate's inverter, whose threshold is another. With fast host edges both cross their thresholds within a few picoseconds of the 50% points, but a slow edge crosses each threshold at its own fraction of the edge time, so 16 T follows the host's edge time.

## Failing case

The `edge_time` bench drives a_in and a_ref from a 50 ohm host with equal rise and fall times of 0.1, 1 and 2 ns, with the 50% point of a_ref's rise 16 ns after that of a_in's fall, the chain at code 8 and vctrl at vb. It prints the offset that the servo adds to 16 T at each edge time (taken as in the `lead_paths` bench, at the detector's input inverters with the 16 counted elements taken out), and `shift_ps`, the change from 0.1 ns to 2 ns edges.

| Figure | tt | ss_m40 | ff_105 | sf_m40 | fs_105 |
|---|---|---|---|---|---|
| offset_fast_ps (0.1 ns edges) | +0.6 | -23.9 | -4.7 | -11.0 | +8.3 |
| offset_1ns_ps | -87.2 | -130.6 | -42.2 | -169.2 | +4.1 |
| offset_2ns_ps | -155.8 | -279.3 | -74.6 | -333.4 | +54.8 |
| shift_ps | -156.4 | -255.4 | -69.9 | -322.4 | +46.5 |

These are from `signoff sim signoff/holdbank.toml edge_time` on the working tree of commit 0a06383 at tt and of commit c72d50d at the other corners (the chain and detector are the same in both; chain and detector schematics, extracted array). At sf_m40, -322 ps from 2 ns edges is the whole 2% of the f_s row, and a host off the die gives 2 to 5 ns. At fs_105 the shift changes sign, so no fixed correction of the thresholds serves every corner.

## Fix

Not built yet. The changed plan replaced the polarity gates by two identical comparators against half the supply, each of whose outputs rises at its pin's timing edge. The review of that plan (design review, review of the lock faults, rows L1 and L2) showed that the two comparators do not move alike, because one pin's input rises and the other's falls: the a_in comparator starves at ss_m40, 1.62 V, and the reviewer's own sizings left -76 to +55 ps of edge-time shift over the corners. The next plan must time both pins on the same direction of edge through identical first stages, and state the host's logic levels. A row of the project's configuration will then hold shift_ps within 32 ps (0.2% of f_s) at every corner, and the pin table will give 2 ns as the longest host edge time.
