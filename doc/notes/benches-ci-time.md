# CI time

CI must finish `make test` on a clean clone within 75 minutes on an idle eight-core machine, because a run past 120 minutes is refused and the machine may be busy or smaller. `scripts/bench_times.py` prints the single-thread minutes of each bench, the sum of the wall times of its ngspice runs, each with one thread. ngspice reports no CPU time in these runs, so the figure also counts the time that a run waits while other runs hold the cores and the memory bus. The aim is a total under 330 minutes, which leaves room for the model bench and its fault.

## Measured

The sign-off run of commit 306488a (`make test` on a clean clone, 8 cores, eight runs at a time) printed 567 minutes. The sign-off run of commit b273627, with the cuts below, printed 425 minutes and took 68 minutes on 8 cores:

| Bench | Runs | Minutes, 306488a | Minutes, b273627 |
|---|---|---|---|
| capture | 5 | 135 | 111 |
| transfer | 5 | 96 | 103 |
| lock | 5 | 159 | 96 |
| pedestal | 10 | 57 | 45 |
| bandwidth, both configurations | 10 | 27 | 27 |
| readout | 5 | 41 | 21 |
| skew | 15 | 50 | 20 |
| amp_loop | 5 | 3 | 3 |

With eight runs at a time each run takes longer than alone: capture at tt took 1124 s with two other runs beside it and 1310 s in CI, and transfer at tt 975 s and 1235 s.

## Single runs with few others beside them

To find what a run costs on its own, each bench was run once at tt on commit 3dd57bb with two to seven runs at a time on the 8-core machine (`signoff sim signoff/holdbank.toml BENCH --corner tt --samples 0`):

| Bench | Seconds at tt | Runs in CI | Minutes in CI at that rate |
|---|---|---|---|
| capture | 1124 | 5 | 94 |
| lock | 1063 | 5 | 89 |
| transfer | 975 | 5 | 81 |
| readout | 548 | 5 | 46 |
| pedestal | 238 | 10 | 40 |
| skew | 158 | 15 | 40 |
| bandwidth | 105 | 10 | 18 |

That is about 410 minutes before any cut, so most of the 567 minutes of the sign-off run of commit 306488a was the circuit and not the load. In the first 1.95 us of the transfer bench at tt, ngspice took 10,034 steps and 47,180 iterations, and three quarters of the time went to loading the devices. About 85% of the steps fall within a few nanoseconds of an edge of the host's logic, the read clock or the amplifier's switches, where the truncation error control at `reltol=1e-4` and `trtol=1` (see the note on integration tolerance) holds the step near 5 to 10 ps. A read cycle costs about 450 steps and a burst about 1,000, so the cost follows the number of reads and pairs that the rows need, at each corner and sample.

## Attempts

Each was run at tt on commit 3dd57bb, and its figures were compared with the same deck before the change.

| Change | Bench | Time | Figures | Kept |
|---|---|---|---|---|
| 10 ns maximum step in place of 1 ns, so quiet stretches pass in few steps | lock | 36,624 steps in place of 40,537 | fs_ghz 1.00432 against 1.00439, lock_error_ps -20.2 against -21.6 | yes, in lock, capture, pedestal and transfer |
| the same | transfer, first 1.95 us | 8,763 steps in place of 10,034, 9% less time | every read value within 14 uV | yes |
| `reltol=1e-3` in place of `1e-4` | lock | 15,034 steps, about half the time | fs_ghz 1.00122 against 1.00439, lock_error_ps -0.3 against -21.6: the servo's charge is not resolved | no |
| device bypass (`bypass=1`) | lock | about a fifth less time than the same deck without it | fs_ghz 1.00441 against 1.00432, lock_error_ps -20.5 against -20.2 | yes, in lock only |
| the same | transfer, first 1.95 us | 143 s in place of 237 s | read values moved by up to 0.33 mV | no |
| tight tolerances, steps from truncation error with a 1 ns maximum in place of a fixed 10 ps step | skew | 2,590 steps in place of about 10,000, 87 s in place of 158 s | skew_rms_ps 46.65 against 47.39, and 47.17 with a 2 ps step | yes |
| tight tolerances with KLU and a 1 ns maximum step in place of the default tolerances with a fixed 100 ps step | readout | 239 s in place of 548 s | settle_ns 28.47 against 28.19; the long-reset references moved by 12 mV, and the tight tolerances with a 100 ps step agree with the new deck within 0.2 mV | yes |

The kept changes take roughly a fifth to a quarter from lock, 10% from capture, transfer and pedestal, half from skew and more than half from readout, which leaves the estimate near 330 minutes at the rates above. The rows keep every corner and sample.

## Open

The printed figure is still almost three times the limit, and the estimate at the rates of single runs more than twice. The cuts left would weaken a check or the accuracy that the cell figures need: fewer input levels in the transfer bench, fewer pairs after lock in the lock bench (each of the dropped, early and gapped pairs is part of fs_ghz), a looser tolerance on the servo or the cells, or the schematic of the array in place of its extracted layout. None was made. The capture bench must keep its lock from enable, which its rows name.

## One whole-channel bench

The lock and capture benches each simulated the lock from enable, so the capture bench now carries the whole sequence: enable, the search and the servo up to pair 30, pair 31 without A_ref, pair 33 with A_ref 6 ns early, a 3.95 us gap, the capture pair, an A_in during the fifth read, and 17 reads. The locked f_s and lock rows read `capture.fs_ghz` and `capture.lock_time_us`, and fs_ghz is the worst of locked, after the drop, after the early A_ref and after the gap, which is the capture pair itself. The `lock` bench of the servo channel stays for `make crossed`. The whole sequence is 7.5 us, against 3.05 us for the old capture bench and 5.45 us for the lock bench.

Each cut was run at tt against the same bench before it, with `signoff sim ... --corner tt` (`--samples 0` for the mismatch rows), on the working tree of the commit named. The times were taken with five to eight runs at a time on the eight-core machine, so they compare the two decks of a row, not rows with each other.

| Change | Bench | Time, before and after | Figures, before and after | Kept |
|---|---|---|---|---|
| lock and capture merged | capture | 1124 s and 1063 s for the two benches apart (commit 3dd57bb, two to seven runs beside), 2505 s for the merged one (commit e86a9e5, five to eight beside) | fit_residual_mv 1.40 (sign-off run of b273627) and 1.4673; fs_ghz 1.0067, lock_time_us 1.0453, trim_code 4, power_mw 0.9988 (calibration mode; the capture window now follows the gap) | yes |
| KLU, `trtol=1` and a 50 ps maximum step in place of a fixed 5 ps step | bandwidth | 178 s and 32 s | bw_mhz 1639.39 and 1633.09 | yes |
| the same, array alone with aout and rbus tied to the reference through 10 ohm | bandwidth of the drawn array | 28 s | bw_mhz 1633.09, the same as beside the amplifier to 0.01 MHz | yes |
| sources behind 500 ohm in place of the kit buffers on the pointer, read_mode, wr_en and trim lines | pedestal | 284 s and 238 s | offset_spread_mv 0.6686 and 0.6735, each cell's offset within 0.05 mV | yes |
| the same | transfer | 1470 s and 1142 s | gain_spread_pct 0.0062 and 0.0071, nonlinearity_pct 0.0115 and 0.0123, held_rate_ratio 0.99784 and 0.99787 | yes |

Each figure moved by less than a tenth of its margin to the specification's limit. The figures of the bandwidth and cell benches are from commit 072b3b6 and the working tree after it. The sequencer's gate netlist stays out of the channel deck, because it costs 2.2 times per step there.

## Sign-off run of d456049

`make test` on a clean clone of commit d456049 with an empty HOME took 61 minutes on the idle eight-core machine, within the 75 minutes. It printed 403 minutes:

| Bench | Runs | Minutes, b273627 | Minutes, d456049 |
|---|---|---|---|
| capture (with the lock sequence from d456049) | 5 | 111 | 207 |
| lock | 5 | 96 | not run |
| transfer | 5 | 103 | 101 |
| pedestal | 10 | 45 | 40 |
| readout | 5 | 21 | 24 |
| skew | 15 | 20 | 23 |
| amp_loop | 5 | 3 | 4 |
| bandwidth, both configurations | 10 | 27 | 4 |
| total | | 425 | 403 |

The build before the sign-off also takes the sequencer through the OpenROAD flow (about 3 minutes), and the logic and flow benches take seconds. The merged capture bench costs 41 minutes a run with eight runs at a time, against 35 minutes alone at tt (2075 s, working tree of commit 91379e1), so it is the longest run and sets the wall time. The total stays over the aim of 330 minutes. In this run the merged bench cost as much as the two benches apart in the run of b273627 (207 minutes against 111 plus 96), because the 34 pairs up to the gap, which the old capture bench ran only 24 of, now come before every capture, and the run is 7.5 us long. The saving is in the bandwidth and cell benches (about 30 minutes). The cuts left weaken a check or its accuracy, as before, and none was made.

## Sign-off run of 2317072

`make test` on a clean clone of commit 2317072 with an empty HOME took about 47 minutes on the idle eight-core machine, and the holdbank sign-off itself 43 minutes (2570 s). The decks are those of d456049, because the commits between them change only documents, signoff/pending, one pytest case and a comment in a deck that no row runs. The figures of the stretch rows came out the same. It printed 331 minutes, still over the aim of 330:

| Bench | Runs | Minutes, d456049 | Minutes, 2317072 |
|---|---|---|---|
| capture | 5 | 207 | 173 |
| transfer | 5 | 101 | 83 |
| pedestal | 10 | 40 | 28 |
| readout | 5 | 24 | 21 |
| skew | 15 | 23 | 20 |
| amp_loop | 5 | 4 | 3 |
| bandwidth, both configurations | 10 | 4 | 2 |
| total | | 403 | 331 |

The decks being the same, the 72 minutes between the two runs are not the circuit's: they are time that runs spent waiting for the cores and the memory bus, which the figure counts because it sums wall times.
