# Readout amplifier output range

The pin table of the Holdbank architecture gives out a range of 0.55 to 1.25 V, which is V_B plus an input of 0.6 to 1.2 V less the pedestal. In the `readout` bench the common pedestal is positive, so the top of the range is exceeded.

| Corner | Cell at 0.6 V (V) | Cell at 1.2 V (V) |
|---|---|---|
| tt | 0.675 | 1.273 |
| ss_m40 | 0.656 | 1.253 |
| fs_105 | 0.651 | 1.248 |

The values are the long-reset values that `scripts/settle.py` logs for reads 1 and 2 of the `readout` bench, on the readout_amp and sampling_array schematics. Most of the offset is the write pedestal, which the sampling array notes give as 61 mV at tt, and the read switch, M_rst and its dummy add the rest.

The amplifier itself has room for this. At ss_m40 and 1.62 V, out at 1.25 V leaves about 0.37 V across the output current source M7, which saturates below 0.2 V. The host and the model must allow for the offset, and the transfer bench will show whether the gain stays linear at the top of the range.
