# Delay chain lock bench

The `lock` bench runs the delay chain, the phase detector, the sampling array and the readout amplifier (for nbias) with the sequencer in d_cosim. The host sends 20 MHz pairs from 60 ns, drops the a_ref of pair 24 (after lock_done), and sends one more pair 4 us after pair 25, the longest gap that the host may leave before a capture. A second delay chain runs beside the servo at vctrl = vb, with every trim code held for two pairs, and its write lines carry the array's write-switch gate and wire. `scripts/lock_edges.py` reads the waveforms and prints the figures below.

| Figure | Meaning |
|---|---|
| fs_ghz | worst of the next three, farthest from 1.0 |
| fs_locked_ghz | 15/(t16 - t1) on the pair before the dropped a_ref |
| fs_after_drop_ghz | the same on the pair after the dropped a_ref |
| fs_after_gap_ghz | the same on the pair after the 4 us gap |
| lock_time_us | from enable until every later pair is within 2% of 1 GS/s, or until lock_done if later |
| search_mismatches | search pairs whose early flag differs from the reference chain's timing for the code on the trim pins during that pair |
| trim_code, fixed_code | code on the trim pins at lock_done, and the code that a search on the reference chain's timing finds |
| trim_lsb_pct | largest step of T between adjacent codes, as a share of T, on the reference chain |
| servo_gain | median of 1 - e(n+1)/e(n) over the servo pairs, errors taken about the settled error |
| lock_error_ps | tap falling minus ref rising on the last locked pair (the detector's static offset) |

The deck also prints the chain's and the detector's supply power over a calibration pair and over the idle gap.

## Results

Every figure is from the `lock` bench on the delay_chain and phase_detector schematics. Two netlists were run, and the column heads say which.

| Figure | tt, netlist A | ss_m40, netlist A | tt, netlist B | ss_m40, netlist B |
|---|---|---|---|---|
| fs_ghz | 1.0037 | 1.0046 | 1.0041 | 0.9964 |
| fs_locked_ghz | 1.0007 | 1.0019 | 1.0004 | 0.9975 |
| fs_after_drop_ghz | 1.0037 | 1.0046 | 1.0041 | 1.0010 |
| fs_after_gap_ghz | 1.0010 | 1.0020 | 0.9996 | 0.9964 |
| lock_time_us | 0.745 | 0.895 | 0.995 | 0.995 |
| search_mismatches | 0 | 0 | 0 | 0 |
| trim_code (fixed_code) | 2 (2) | 14 (12) | 2 (2) | 13 (13) |
| servo_gain | 0.34 | 0.17 | 0.58 | 0.25 |
| trim_lsb_pct | 6.16 | 4.56 | 5.77 | 4.29 |
| lock_error_ps | -34 | -13 | -29 | +56 |
| chain power, calibration | 125 uW | 102 uW | 125 uW | 103 uW |
| detector power, calibration | 39 uW | 28 uW | 39 uW | 28 uW |
| CPU time | 22 min | 26 min | 27 min | 30 min |

Netlist A has an LSB unit of nfet 0.5/2, C_s of 6 x 6 um and C_p of 5 x 5 um. Netlist B, which is the one in the schematics, has an LSB unit of 0.47/2 and both capacitors at 4 x 4 um. ff_105, sf_m40 and fs_105 have not been measured on either netlist (see below).

## Run time

At ff_105 and sf_m40 the bench did not finish within its 30 minutes, and both runs gave no figures. The bench now allows 45 minutes. Most of the time goes into the 1.6 us of pairs, where two chains of 17 elements switch together. The 10 us gap costs little, because the deck sets no maximum step and `trtol=1` with `reltol=1e-4` takes the edges from truncation error. With `trtol=1` alone, T came out 0.5% long against a run with a 10 ps step, and with `reltol=1e-4` added it came out 0.13% long (tt, code 8, ngspice outside `signoff sim`).

To cut the run time, you can move the reference chain into a run of its own only if the same run also prints the search decisions, since benches share no results.
