# Delay chain lock bench

The `lock` bench runs the delay chain, the phase detector, the sampling array and the readout amplifier (for nbias) with the sequencer in d_cosim. The host sends 20 MHz pairs from 60 ns, drops the a_ref of pair 24 (after lock_done), sends the a_ref of pair 26 6 ns early, so that its pulse runs alone into the detector's bound, and sends one more pair 4 us after pair 27, the longest gap that the host may leave before a capture. A second delay chain runs beside the servo at vctrl = vb, with every trim code held for two pairs, and its write lines carry the array's write-switch gate and wire. `scripts/lock_edges.py` reads the waveforms and prints the figures below.

| Figure | Meaning |
|---|---|
| fs_ghz | worst of the next four, farthest from 1.0 |
| fs_locked_ghz | 15/(t16 - t1) on the pair before the dropped a_ref |
| fs_after_drop_ghz | the same on the pair after the dropped a_ref |
| fs_after_gap_ghz | the same on the pair after the 4 us gap |
| fs_after_early_ref_ghz | the same on the pair after the early a_ref |
| search_ref_delay_ns | longest time from a_ref rising to ref falling over the five search pairs, which must stay well under the 4 ns before the sequencer reads early |
| lock_time_us | from enable until every later pair is within 2% of 1 GS/s, or until lock_done if later, leaving out the early pair's own burst |
| search_mismatches | search pairs whose early flag differs from the reference chain's timing for the code on the trim pins during that pair |
| trim_code, fixed_code | code on the trim pins at lock_done, and the code that a search on the reference chain's timing finds |
| trim_lsb_pct | largest step of T between adjacent codes, as a share of T, on the reference chain |
| servo_gain | median of 1 - e(n+1)/e(n) over the servo pairs, errors taken about the settled error |
| lock_error_ps | tap falling minus ref falling on the last locked pair (the detector's static offset) |

The deck also prints the chain's and the detector's supply power over a calibration pair and over the idle gap.

## Results

The figures after both lead elements and the bounded pump are in the notes on the delay chain lead elements and on phase detector lone edges. Every figure below is from the `lock` bench in a `make test` run on a clean clone (commit 1a4dd55), on the delay_chain and phase_detector schematics. The run on commit 48704d9 gave the same figures.

| Figure | tt | ss_m40 | ff_105 | sf_m40 | fs_105 |
|---|---|---|---|---|---|
| fs_ghz | 1.0041 | 0.9962 | 0.9804 | 1.0062 | 0.9935 |
| fs_locked_ghz | 1.0004 | 0.9975 | 0.9804 | 1.0036 | 0.9935 |
| fs_after_drop_ghz | 1.0041 | 1.0010 | 0.9852 | 1.0062 | 0.9978 |
| fs_after_gap_ghz | 0.9996 | 0.9962 | 0.9804 | 0.9986 | 0.9980 |
| lock_time_us | 1.045 | 1.045 | 1.045 | 1.045 | 1.045 |
| search_mismatches | 0 | 0 | 0 | 0 | 0 |
| trim_code (fixed_code) | 2 (2) | 13 (13) | 4 (4) | 4 (4) | 1 (1) |
| servo_gain | 0.58 | 0.23 | 0.95 | 0.70 | 0.49 |
| trim_lsb_pct | 5.75 | 4.23 | 7.49 | 5.51 | 6.13 |
| lock_error_ps | -29 | +55 | -25 | -59 | +19 |
| chain power, calibration | 125 uW | 103 uW | 259 uW | 150 uW | 111 uW |
| detector power, calibration | 39 uW | 28 uW | 55 uW | 46 uW | 34 uW |

lock_time_us is the rise of lock_done at every corner, because every later pair was already within 2% of 1 GS/s by then. Two budgets of the plan are missed at ff_105: the servo gain per pair is 0.95 against 0.2 to 0.8, and the trim LSB is 7.5% of T against 6%. The row still holds there, at 0.9804 GS/s against a lower limit of 0.98, so ff_105 has the least margin of any corner. It is the first place to look when the chain or the pump changes.

Earlier runs during design, made before the sequencer's input thresholds were fixed (see the note on sequencer edges in d_cosim), counted some pairs twice, so lock_done rose on pair 14 or 16 and the trim code on the pins was shifted by one bit. The servo locked in spite of that, but those runs' lock times and codes are not kept here.

## Run time

The bench first took 27 to 30 CPU-minutes a corner and ran out of its time at ff_105 and sf_m40. Most of the time went into the 1.6 us of pairs, where two chains of 17 elements switch together. It now solves with KLU and waits 4 us in place of 10 us, and each corner took 15 to 17 minutes in the run above. The idle gap costs little, because the deck sets no maximum step and `trtol=1` with `reltol=1e-4` takes the edges from truncation error. With `trtol=1` alone, T came out 0.5% long against a run with a 10 ps step, and with `reltol=1e-4` added it came out 0.13% long (tt, code 8, ngspice outside `signoff sim`).
