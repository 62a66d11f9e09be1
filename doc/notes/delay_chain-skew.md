# Delay chain skew under mismatch

The `skew` bench runs the chain at code 2 (the code the `lock` bench found at tt; code 4 since the trim range moved in commit b273627) with vctrl at vb, loaded by the sampling array, and fits a straight line through the 16 falling edges of the write lines at half the supply. `skew_rms_ps` is the rms residual about that line. The specification's stretch row asks for at most 10 ps over 10 fixed-seed samples at tt.

## Result before the steered element

The table below is from the five-transistor element.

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

## Without mismatch

The same bench without samples gives the systematic part, which the stretch row skew_systematic holds to 5 ps at every corner. On commit 0abc378 (five-transistor element) it was 28.4 ps at tt, from the bias kick. On commit 2191e1b (steered element) it is 2.7 to 4.4 ps over the five corners. The steered element is not in the design at present (see the note on the delay chain bias kick), so the row is missed again.

## Mismatch split

The kit draws mismatch as a threshold offset on each device, with a sigma of A_VT / sqrt(W L) (A_VT is 3.36 mV um for nfet_01v8, 5.86 for pfet_01v8, 5.46 for nfet_01v8_lvt and 10.89 for pfet_01v8_lvt). You can split the random part of the element delay with one element and a known offset on one device at a time. The element was simulated alone at tt, its input driven by an inverter of the output inverter's size and its write line loaded by a 7/0.15 gate, 2 fF and the next element's pull-down, with 3.8 uA into one diode unit (the code 2 current at tt). A 10 mV source in series with one gate, taken both ways, gives dT/dV, and dT/dV times the kit's sigma gives that device's share. These runs are ngspice outside `signoff sim`, on the schematic devices.

| Device | Five-transistor element, T = 969 ps | Steered element (commit 2191e1b), T = 1161 ps |
|---|---|---|
| starving PMOS | 23.4 ps (LVT 2/3) | 13.9 ps (LVT 2.8/2.9) |
| cascode | | 15.2 ps (LVT 1/0.35) |
| switch or feed | 4.6 ps (0.42/0.15) | 8.6 ps (LVT 0.5/0.35) |
| output inverter N | 6.5 ps (2/0.15) | 8.9 ps (1/0.15) |
| output inverter P | 4.7 ps (3/0.15) | 3.5 ps (1.5/0.15) |
| pull-down, pull-up, dump, yb inverter | 0.4 ps | under 0.3 ps each |
| element, root sum of squares | 25.1 ps (2.6%) | 24.3 ps (2.1%) |

In the five-transistor element the starving device alone gave most of the spread, because its triode channel charge, which set most of the swing, follows its threshold. The 2.6% agrees with the 3% seen in the bench. In the steered element the starving device is left only 0.2 to 0.3 V of drain voltage by a cascode whose gate is on vbp, so the cascode's and the feed's thresholds still reach its current through its drain.

## Fix, not yet done

The next step is to give the cascode a gate below vbp, so the starving device sits well inside saturation and the cascode and feed terms fall away. That needs about 0.3 V more of headroom for the cascode drain at fs_105, where the starved node must reach 0.86 V. The starving device can then grow, because the bias line now settles with a large margin (see the note on the bias kick). The output inverter's N device is the next largest share.

## Result with the steered element

The `skew` bench with 10 samples at tt on commit 2191e1b (delay_chain and phase_detector schematics) gave:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| skew_rms_ps | 34.6 | 15.9 | 26.6 | 24.0 | 21.8 | 24.0 | 25.2 | 23.4 | 30.9 | 27.7 |

The rms over the ten samples is 25.9 ps (31.1 ps before), and the mean period is 1109 ps. This agrees with the 2.1% per element of the split above, so the stretch row is still missed by a factor of about 2.5.
