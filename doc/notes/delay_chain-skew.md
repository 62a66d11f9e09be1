# Delay chain skew under mismatch

The `skew` bench runs the chain at code 2 (the code the `lock` bench finds at tt) with vctrl at vb, loaded by the sampling array, and fits a straight line through the 16 falling edges of the write lines at half the supply. `skew_rms_ps` is the rms residual about that line. The specification's stretch row asks for at most 10 ps over 10 fixed-seed samples at tt.

## Result

| Run | skew_rms_ps |
|---|---|
| `skew`, tt, sample 1 | 32.7 |
| `skew`, tt, sample 2 | 40.2 |
| `skew`, tt, sample 3 | 35.9 |
| `skew`, tt, sample 4 | 28.3 |
| `skew`, tt, sample 5 | 37.1 |
| `skew`, tt, sample 6 | 29.0 |
| `skew`, tt, sample 7 | 31.0 |
| `skew`, tt, sample 8 | 19.0 |
| `skew`, tt, sample 9 | 28.9 |
| `skew`, tt, sample 10 | 23.0 |

All runs are on the delay_chain and phase_detector schematics, with CPU times near 95 s each. The rms over the ten samples is 31.1 ps, and the mean is 30.5 ps. The mean period of the chain at code 2 also moves from sample to sample (926 to 1120 ps, sigma 54 ps), because the starving and trim mirrors do not match the master diode in readout_amp. The trim search and the servo take that out, so it does not enter the skew.

The row is missed by a factor of about 3.5. In sample 1 the 15 intervals run from 1015 ps to 1122 ps about a mean of 1063 ps, so each element's delay varies by about 3% rms and not by the 1% that the Budgets section of the Holdbank architecture allows. In that sample the residuals wander like a random walk, as independent element errors would make them, and show no bow of the kind that a systematic load or bias drift would leave. A run without mismatch, which would give the systematic part alone, has not been made.

## Likely cause

The budget counted only the starving device, 6 um2 at a gm/I of at most 5 per volt. Three more devices also set each element's delay, and none of them was budgeted: the output inverter (2/0.15 and 3/0.15), whose switching threshold is crossed by a slow ramp on the starved node, and the switch and pull-down (0.42/0.15 and 1.5/0.15), whose threshold spread shifts the charge shared onto the starved node. Their small gate areas give threshold spreads of several millivolts, and on a ramp of about 1 V/ns that is several picoseconds each. This has not been confirmed by a run.

## Fix, not yet tried

A run of one element with mismatch on one device at a time is needed to split the 3% among the four devices. The likely changes are a longer output inverter (for example L = 0.5 um), which also lowers its crowbar current, and a starving device of about 24 um2 (2/12 um) at a lower gm/I. The second raises the bias line capacitance four times, so the diode must grow with it to keep the 30 ns settling, and the chain's power rises. No attempt has been run.
