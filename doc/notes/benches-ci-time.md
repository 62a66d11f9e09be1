# CI time

A CI machine with 2 cores refuses a run past 120 minutes, so the whole CI must stay within 150 minutes of single-thread simulation time. `scripts/bench_times.py` prints that figure as the sum of the wall times of every ngspice run, each with one thread.

## Measured

The sign-off run of commit 306488a (`make test` on a clean clone, 8 cores, eight runs at a time) printed 567 minutes.

| Bench | Runs | Minutes |
|---|---|---|
| lock | 5 | 159 |
| capture | 5 | 135 |
| transfer | 5 | 96 |
| pedestal | 10 | 57 |
| skew | 15 | 50 |
| readout | 5 | 41 |
| bandwidth, both configurations | 10 | 27 |
| amp_loop | 5 | 3 |

The same machine ran much slower per run than in the sign-off run of commit 48704d9, which printed 200 minutes with pedestal at 84 s a run. The pedestal deck of the first cut (commit 2788933) took 261 s at tt beside nine other runs, and its rusage gave 50,470 iterations, 399 s of analysis and 298 s of device load when repeated beside ten others. The present design's pedestal deck needs 53,236 iterations, only 5% more, and took 316 s under the same load. So most of the rise comes from the machine's throughput with many runs at once, which the printed figure includes, and not from the circuit. At the throughput of the 48704d9 run the present benches would still take about 200 minutes.

## Open

The figure is over the limit. Beyond the two demonstrations that left CI for make targets (the fixed-bias search and the smaller cell), no bench has been shortened. The capture bench must keep its lock from enable, which its rows name. These are cuts that keep every row's corners and samples and have not been tried:

- The lock bench spends 4 us in an idle gap at a 1 ns step to show the droop after a gap.
- The transfer bench captures five DC levels and a ramp, each with 17 reads at the readout rate of 10 MHz.
