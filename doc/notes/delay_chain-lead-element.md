# Delay chain lead elements

Every counted element (1 to 16) is now driven by the output edge of another element. A lead element sits between the buffered a_in and element 1, and an identical lead element sits in the a_ref path, where its falling output is ref. The servo therefore still sets 16 T to t_ref - t_in, and the two lead delays cancel.

## Input paths

| Stage | A_in path | A_ref path |
|---|---|---|
| polarity gate | passes a_in (invert tied to vss) | inverts a_ref (invert tied to vdd) |
| wr_en gate | NAND 0.84/0.84 and inverter 1.5/3 | the same |
| lead element | `lin`, output wr0 | `lref`, output ref |
| load | four write-switch gates (28/0.15 nfet_01v8 in 4 fingers, source and drain on vc), 20 fF of wire, element 1, a copy of the detector's input inverter | the same gates and wire, a dummy element, the detector's input inverter |

The polarity gate holds both branches in every instance: an inverter (0.84/1.68) and a transmission gate held on (0.64/0.64), followed by a select pair of transmission gates driven by the static input. The falling edge that reaches each lead element therefore passes through the same devices in both paths, and the wr_en gate and each lead element see the same transitions in both paths. The width of the held-on gate sets the residual between the two branches. At 0.42 um the A_ref path was 14.6 ps faster at tt, and at 1 um it was 17.5 ps slower (`paths` transient, tt, code 8, outside the benches), so 0.64 um was chosen.

Note that wr_en now gates both paths after the polarity gate. In read mode, ref therefore sits low, as tap does, and each a_in during read mode sets both detector latches together, which the detector treats as an on-time pair.

The delay_chain subcircuit has a new port, vc, after nbias, because each lead element's load gates have their source and drain on vc, as the write switches do. With them on vss, the gate capacitance would switch near 0.45 V instead of near 1.1 V, so the output edge of each lead element would not match a write line's. Every bench and design/holdbank.spice pass vc.

## Lead element sizes

A lead element is an element with every device four times as wide (starving LVT PMOS 8/3 in 8 fingers, switch 1.68/0.15, pull-down 6/0.15, output inverter 8/0.15 and 12/0.15), driving four write-line loads. Its starved node ramps at the same rate as an element's, and its output edge into element 1 is close to a write line's edge (250 ps against 264 ps at tt, 20% to 80%, `paths` transient at code 8). The wider devices cut the random part of each lead delay by about two, because the two lead elements sit in opposite paths and their difference moves 16 T directly. Both lead elements do not yet carry the cascode on the starving device that the counted elements will get. When that lands, `lead_element()` must follow `element()` at the same scale.

The ref lead element fires at the end of the burst, while element 16 is ramping, and its starving device pulls the bias line vbp like any other element. With a_ref 6 ns early it fires in the middle of the burst. In the lock bench at ff_105 that burst read 1.0225 GS/s (commit f3fc415), so the lock time leaves that pair's own burst out. The cascode on the starving device removes the cause.

## Results

All figures are from the schematics (delay_chain and phase_detector), with the lock bench of `signoff sim` at commit f3fc415. The ff_105 and sf_m40 runs were read again by `scripts/lock_edges.py` of commit 97ab96a for the lock time, which now leaves out the early pair's own burst. The figures before are from the lock bench in the `make test` run of commit 48704d9.

| Figure | tt | ss_m40 | ff_105 | sf_m40 | fs_105 |
|---|---|---|---|---|---|
| fs_ghz, before | 1.0041 | 0.9962 | 0.9804 | 1.0062 | 0.9935 |
| fs_ghz, after | 1.0037 | 0.9900 | 1.0046 | 1.0042 | 1.0037 |
| fs_locked_ghz, before | 1.0004 | 0.9975 | 0.9804 | 1.0036 | 0.9935 |
| fs_locked_ghz, after | 1.0022 | 0.9901 | 1.0022 | 1.0039 | 0.9983 |
| lock_error_ps, before | -29 | +55 | -25 | -59 | +19 |
| lock_error_ps, after | -10 | +207 | -66 | -46 | +62 |
| trim_code, before | 2 | 13 | 4 | 4 | 1 |
| trim_code, after | 2 | 13 | 5 | 4 | 2 |
| search_ref_delay_ns | 1.05 | 1.24 | 0.78 | 1.01 | 1.00 |
| chain_power_uw, before | 125 | 103 | 259 | 150 | 111 |
| chain_power_uw, after | 149 | 115 | 329 | 176 | 133 |

search_ref_delay_ns is the longest time from a rising edge of a_ref to the falling edge of ref over the five search pairs. It stays under 1.3 ns at every corner, well inside the 4 ns before the sequencer reads early on the falling edge of a_ref. The extra chain power at calibration comes from the two lead elements, their load gates and the dummy element on ref.

The fixed-bias search check (`make lock-search`, bench lock_search, whose reference chain carries the same lead elements) was run at tt on commit f82da74: search_mismatches 0, trim_code 2 against fixed_code 2, trim_lsb_pct 5.32 (5.75 before), and a period of 1146 ps at code 0 and 589 ps at code 15. It was not run at the other corners.

Element 1 now takes as long as element 2 within 12 ps at every corner (element1_ps and element2_ps in the table below). Before, element 1 took 0.674 ns against 1.020 ns at ff_105.

## Residual offset of the input paths

The `lead_paths` bench prints `path_offset_ps`, the delay from a_ref rising to ref falling less the delay from a_in falling to wr0 falling, and `latch_offset_ps`, the same difference taken at the outputs of the detector's two input inverters with the 16 counted elements taken out. The servo adds latch_offset_ps to 16 T, on top of the detector's own static offset. The bench runs at code 8 with vctrl at vb, and the figures below are from commit f82da74 (schematics).

| Figure | tt | ss_m40 | ff_105 | sf_m40 | fs_105 |
|---|---|---|---|---|---|
| path_offset_ps | +5.2 | -13.1 | -5.0 | +4.2 | +0.1 |
| latch_offset_ps | +0.9 | -26.0 | -6.9 | -3.4 | +0.4 |
| element1_ps | 767 | 1139 | 807 | 824 | 741 |
| element2_ps | 757 | 1136 | 811 | 818 | 729 |
| ref_to_latch_ns | 0.95 | 1.40 | 0.72 | 0.99 | 0.90 |

The extra inverter in the plan's A_ref path would have given 14 to 38 ps, all of one sign. The worst residual, -26 ps at ss_m40, is 0.16% of 16 T.

## Lead element mismatch

The two lead elements sit in opposite paths, so their mismatch moves 16 T. An element of the counted size varies by about 3% rms (see the note on delay chain skew), which at 0.85 ns would give 36 ps rms for the difference of two. At four times the device area each lead element's random delay falls by about two, to an estimated 18 ps rms for the pair, or 0.11% of f_s. `make lead-mismatch` runs `lead_paths` over ten mismatch samples at tt and holds the spread of latch_offset_ps to 20 ps rms. A run of that target on commit f82da74 was stopped after five of its ten samples, which gave latch_offset_ps of -37.0, +9.7, +24.5, -24.6 and -18.2 ps, a spread of about 25 ps rms about a mean of -9 ps. That is more than the estimate and misses the 20 ps target, because the polarity gates, the wr_en gates and the detector's input inverters and latches are small devices that also sit in opposite paths. About 25 ps rms is 0.16% of f_s. The next step is to widen those gates too and rerun the whole target.
