# Sampling array cell 16 offset

Every bottom plate couples to the write line of the next column, which runs beside the edge of its capacitor's metal3 plate. That line falls one interval after the cell has sampled, so it kicks the floating bottom plate by about C_c x V_DD / (C + C_p), and the kick is part of the common pedestal. Cell 16 is the last in the row. Its right neighbour is the dummy column, whose write line is tied to vss, so cell 16 alone missed the kick and read several millivolts away from the others.

## Failure

The extracted array gave 0.145 fF from each bottom plate to the next write line (cells 1 to 15) and nothing for cell 16. In the sign-off run of commit 306488a, the `pedestal` bench read cell 16 about 6.7 mV below the other cells in every mismatch sample (tt sample 1: -50.7 mV against -43.3 to -44.8 mV), and offset_spread came out 1.66 to 1.92 mV over the ten samples, against at most 1.5 mV. The schematic has no such coupling, and there cell 16 sat within 0.4 mV of the others (`pedestal`, tt, no mismatch, `--schematic`, commit 100a717: 45.04 mV against 45.41 to 45.45 mV for cells 1 to 3). The first drawn array already had the outlier (-22.6 mV against -17.3 mV, extracted, same run), but its spread stayed under the limit (1.11 to 1.41 mV).

## Fix

The buffered copy of write line 16 (wr16_buf, which also ends the boost window) now runs up the dummy column on metal2 at the place of a write line, beside cell 16's plate, and climbs back to the buffer past the right edge of the block on metal4, clear of the dummy capacitor's plate on vss. It falls about 0.25 ns after write line 16 (tt), once cell 16's write switch is off, so cell 16 gets the same kick as the others. The first try ran the metal4 climb through the dummy column and shorted the copy to vss through the dummy capacitor's top plate, which LVS caught.

| Coupling to the next write line | Before | After |
|---|---|---|
| cells 1 to 14 | 0.145 fF | 0.145 fF |
| cell 15 (to wr16) | 0.181 fF | 0.181 fF |
| cell 16 | none | 0.132 fF (to wr16_buf) |

With the fix, the `pedestal` bench at tt without mismatch gave cell 16 at -50.13 mV against -47.22 to -47.74 mV for cells 1 to 14, and an offset_spread of 0.68 mV (`signoff sim signoff/holdbank.toml pedestal --corner tt --samples 0`, extracted, commit d099cea). What is left on cell 16 comes from its own write line, which couples 0.50 fF to its plate against 0.42 fF for the others, because write line 16 also drops to the buffer beside it. The ten mismatch samples are given below.

| Run | offset_spread_mv over ten samples at tt |
|---|---|
| sign-off run, commit 306488a | 1.66 to 1.92 |
| after the fix, commit d099cea (`signoff sim signoff/holdbank.toml pedestal --corner tt`) | 0.65 to 0.95 |
