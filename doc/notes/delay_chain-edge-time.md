# Delay chain input edge time

The servo sets 16 T equal to the time from the falling edge of a_in to the rising edge of a_ref as the delay chain's first stages see them. a_in's falling edge passes the polarity gate's held-on transmission gate into the wr_en NAND, while a_ref's rising edge meets the polarity gate's inverter, whose threshold is another. With fast host edges both cross their thresholds within a few picoseconds of the 50% points, but a slow edge crosses each threshold at its own fraction of the edge time, so 16 T follows the host's edge time.

## Failing case

The `edge_time` bench drives a_in and a_ref from a 50 ohm host with equal rise and fall times of 0.1, 1 and 2 ns, with the 50% point of a_ref's rise 16 ns after that of a_in's fall, the chain at code 8 and vctrl at vb. It prints the offset that the servo adds to 16 T at each edge time (taken as in the `lead_paths` bench, at the detector's input inverters with the 16 counted elements taken out), and `shift_ps`, the change from 0.1 ns to 2 ns edges.

| Figure | tt |
|---|---|
| offset_fast_ps (0.1 ns edges) | +0.6 |
| offset_1ns_ps | -87.2 |
| offset_2ns_ps | -155.8 |
| shift_ps | -156.4 |

These are from `signoff sim signoff/holdbank.toml edge_time --corner tt` on the working tree of commit 0a06383 (chain and detector schematics, extracted array). About -78 ps for each ns of edge time is half of the 2% of the f_s row at 2 ns edges, and a host off the die gives 2 to 5 ns.

## Fix

Not built yet. The changed plan replaces the polarity gates by two identical comparators against half the supply, each of whose outputs rises at its pin's timing edge, so both timing edges are taken at the 50% point through identical devices moving the same way. The change was reviewed before it is built (see the design review, lock that can be trusted). A row of the project's configuration will hold shift_ps within 32 ps (0.2% of f_s) at every corner once the comparators are in, and the pin table will give 2 ns as the longest host edge time.
