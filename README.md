# Holdbank

Holdbank is a 16-cell switched-capacitor waveform memory for SKY130. It records one 16 ns burst of a PMIC's switching node or output rail at 1 GS/s and then reads it out slowly to a housekeeping ADC. It follows the voltage-sensing analog memory of Haller and Wooley ("A 700-MHz Switched-Capacitor Analog Waveform Sampling Circuit", IEEE JSSC 1994, Section II). Every write switch opens with its source at the fixed level V_C, so its charge injection and its turn-off instant do not depend on the input. During readout the cell's capacitor sits in the feedback loop of the readout amplifier, which forces its bottom plate to V_B, so the output is the voltage across the capacitor and its gain does not follow the capacitor's value.

```
 a_in ──┐                                                              vin (50 ohm)
 a_ref ─┴─ polarity, wr_en ─ lead elements ─► delay_chain ──wr1..wr16──► sampling_array ◄── M_in (bootstrapped)
                                     │ tap, ref    ▲ vctrl          │ top bus ── M_out ──┐
                                     ▼             │                │ rbus               │
                              phase_detector ──────┘ (C_s)          ▼                    ▼
                                │ early  ▲ cp_en, hold        readout_amp: OTA, M_rst, non-overlap ──► out (2 pF)
                                ▼        │                        rd_clk ─┘   │ rd_en, ptr_clk
 enable, a_in, a_ref ────► sequencer (SystemVerilog) ◄── ptr_clk ─────────────┘
                            trim3..0  cp_en  hold  wr_en  read_mode  ptr1..ptr16  lock_done
```

## Results

The figures below are from the sign-off run of `make test` on a clean clone of commit d456049 with an empty HOME (five corners, 10 fixed-seed mismatch samples at tt), which took 61 minutes on the idle eight-core machine. The sampling array is simulated from its extracted layout, and the readout amplifier, the delay chain and the phase detector from their schematics. The channel's sign-off (`signoff/holdbank.toml`) ended in SIGNOFF OPEN: 17 of its 18 binding rows are met at every corner, the model's row is open because the model is not built yet, and the planted circuit fault and the planted logic fault are caught. The drawn array's own sign-off (`signoff/sampling_array.toml`) ended in SIGNOFF PASS: DRC in both decks, LVS, extraction, its bandwidth row on the extracted array alone and the planted layout fault.

| Row | Limit | Worst | Margin | Where | Range over corners or samples | Source | Run |
|---|---|---|---|---|---|---|---|
| Locked f_s, 15/(t16 - t1), worst of locked, after a dropped or early A_ref and after a 4 us gap | 0.98 to 1.02 GS/s | 0.9910 GS/s | 1.1% of f_s | ss_m40 | 0.9910 to 1.0067 | extracted array, other leaves schematic | sign-off run of d456049 |
| Trim search plus lock from enable | at most 1.5 us | 1.045 us | 0.45 us | ss_m40 | 1.045 | the same | sign-off run of d456049 |
| Input bandwidth from 50 ohm, worst cell and level, beside the amplifier | at least 500 MHz | 1192 MHz | 692 MHz | fs_105 | 1192 to 2044 | extracted array, amplifier schematic | sign-off run of d456049 |
| Input bandwidth from 50 ohm, the drawn array alone | at least 500 MHz | 1191 MHz | 691 MHz | fs_105 | 1191 to 2042 | extracted array | sign-off run of d456049 |
| Offset spread, pedestal removed | at most 1.5 mV rms | 0.92 mV | 0.58 mV | tt sample 5 | 0.64 to 0.92 | extracted array, other leaves schematic | sign-off run of d456049 |
| Gain spread | at most 0.2% rms | 0.023% | 0.18% | sf_m40 | 0.005 to 0.023 | the same | sign-off run of d456049 |
| Nonlinearity | at most 0.3% FS | 0.031% | 0.27% | sf_m40 | 0.007 to 0.031 | the same | sign-off run of d456049 |
| Readout settling to 0.5 mV after a 20 ns reset, 2 pF, vin quiet during readout | at most 70 ns | 33.6 ns | 36 ns | fs_105 | 25.4 to 33.6 | the same | sign-off run of d456049 |
| Amplifier phase margin, reset and read | at least 60 deg | 64.9 deg | 4.9 deg | ff_105 | 64.9 to 78.4 | amplifier schematic | sign-off run of d456049 |
| Supply power, worst mode | at most 1.5 mW at tt | 1.00 mW | 0.50 mW | tt (calibration) | | extracted array, other leaves schematic, sequencer's buffers only | sign-off run of d456049 |
| Function at tt, sine-fit residual | at most 3 mV | 1.47 mV | 1.53 mV | tt | | extracted array, other leaves schematic | sign-off run of d456049 |
| Function at every corner, sine-fit residual | at most 6 mV | 2.12 mV | 3.88 mV | fs_105 | 0.81 to 2.12 | the same | sign-off run of d456049 |
| Held-sample rate over write-line rate (own row) | 0.99 to 1.01 | 0.9971 | 0.71% | fs_105 | 0.9971 to 0.9990 | the same | sign-off run of d456049 |
| Sequencer logic bench, RTL and routed netlist | 0 failures | 0 | | | | RTL and routed netlist | sign-off run of d456049 |
| Sequencer outputs unknown after reset, RTL and routed netlist | 0 | 0 | | | | the same | sign-off run of d456049 |
| Sequencer setup slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.184 ns | 0.184 ns | slow | | routed layout | sign-off run of d456049 |
| Sequencer hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.149 ns | 0.149 ns | fast | | routed layout | sign-off run of d456049 |
| Sequencer detailed-route violations | 0 | 0 | | | | routed layout | sign-off run of d456049 |
| Systematic skew, no mismatch (own stretch row) | at most 5 ps | 50.0 ps, missed | | fs_105 | 31.4 to 50.0 | chain schematic | sign-off run of d456049 |
| Sampling skew under mismatch (stretch) | at most 10 ps | 64.3 ps, missed | | tt sample 7 | 23.5 to 64.3 | chain schematic | sign-off run of d456049 |
| Model agreement, SNDR (stretch) | | not built yet | | | | | |

In the capture runs every corner gave 16 read pulses, and the fitted amplitude was 1.9% to 2.6% under that of the written sine: the read gain is about 0.984 (transfer, tt), 1.6% under one, because the unselected bottom plates still couple a little to the read bus (see the notes on the read bus coupling and on the read switch). The smallest gap from rst falling to a read line rising was 1.57 to 3.80 ns over the corners. The locked write-line rate before the drop was 0.9911 to 1.0043 GS/s. The servo gain per pair was 0.52 to 0.74 at tt, ff_105, sf_m40 and fs_105, within the plan's 0.2 to 0.8, and was not readable at ss_m40, where every servo pair's error about its settled value was under the 50 ps that the measure needs. The power is worst in calibration at tt (1.00 mW, against 0.95 mW in the capture window and 0.88 mW in the readout), and it leaves out the sequencer's flip-flops, which run as RTL in Icarus, but keeps their kit output buffers. The held samples run at 0.9971 to 0.9990 of the write-line rate of the same ramp capture. The power and the capture figures are from the merged capture bench, whose capture pair now follows the 4 us gap.

The design targets of the review of the first cut are met, except three. The phase margin is 64.9 deg at ff_105 against a 65 deg target; the systematic skew misses its 5 ps stretch row, because the steered chain element that met it is not in the design; and the locked write lines run at 0.9911 GS/s at ss_m40, 0.9% under 1 GS/s, close to the 1% target, from the detector's static offset there (see the design review, L3). The bandwidth is 1303 MHz at ss_m40 (600 MHz target), settling is at most 33.6 ns (50 ns target), and the power at tt is 1.00 mW (1.2 mW target).

The crossed corners are in the note on crossed corners. The lock failed at ff, 1.62 V and 105 C on commit 306488a, where the trim range ended with the chain 17% fast and the bounded pump discarded every pair. Commit b273627 moves the trim range (see the note on the trim range), and the lock bench then gave 1.0063 GS/s worst at that crossing, at code 0 (`lock` at ff_105_1v62 of `sweeps/crossed.toml`, working tree of commit b273627, extracted array and chain schematic). The cause stands as the lock fault lock_pull_in (see Open items).

![50 MHz capture at tt](doc/capture.png)

The plot shows the 16 read values of the tt capture of the sign-off run of d456049 over the input at vin. The read values sit about 45 mV below the input, which is the common pedestal of the extracted array (-47.8 mV in the pedestal bench at tt without mismatch, working tree of commit 072b3b6).

### Plan budgets that are missed

These are targets of the plan, not rows of the specification, and each has a design note.

| Item | Budget | Measured | Note |
|---|---|---|---|
| Hold droop of a floating bottom plate over a readout, ff_105 | 0.3 mV | 0.68 mV | sampling_array-droop |
| Amplifier DC gain | at least 66 dB | 42.4 dB at fs_105, 54.8 dB at ss_m40 | readout_amp-dc-gain |
| Amplifier slew rate | at least 100 V/us | 63 to 73 V/us | readout_amp-readout-settling |
| Amplifier and bias power at tt | 0.65 mW | 0.74 mW | readout_amp-power |
| Detector static offset in the f_s budget | 50 ps | lock_error_ps of 191 ps at ss_m40 (capture, sign-off run of d456049) | design review, L3 |
| Trim LSB | at most 6% of T | largest step 7.9% at tt and 10.1% at ff_105_1v62 (`lock_search` on the chain schematic, commit 3f7aae9) | delay_chain-trim-range |
| Element delay spread under mismatch | 1% rms | about 3% rms | delay_chain-skew |

## What you need

The project runs on the `chip` machine image, which provides ngspice 45, xschem, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`. It needs `signoff`, the project's sign-off command, installed on that image. Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has passed everything except the items listed in `signoff/pending`.

`tools/setup.sh` prepares a fresh machine. It installs make, rsync, patch and Python's venv from Debian where they are missing, stops with a message if a tool of the image, the PDK under `$PDK_ROOT` or the flow scripts under `$FLOW_HOME` are missing, installs the pinned Python packages of `requirements.txt` into `build/venv`, from which every script runs, and makes the folder that xschem needs in your home directory. `make` then checks that ngspice's d_cosim can run the compiled sequencer in Icarus. `.ci/run` calls `tools/setup.sh` and then `make test`.

| Command | What it does |
|---|---|
| `make capture` | builds the netlists and the sequencer, runs the whole channel at the typical corner (lock from enable, a 50 MHz capture and 17 reads), and writes `build/capture.png`, the 16 read samples over the input waveform |
| `make flow` | takes the sequencer through the stock OpenROAD flow on sky130hd into `build/flow` (about 3 minutes on 2 cores) and copies the routed netlist to `build/flow/sequencer.routed.v` |
| `make test` | builds everything (netlists, the sequencer and its routed layout, the array layout), runs the pytest suite, then `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and the simulation time of each bench |

Longer runs are make targets kept out of CI, and their results are recorded in `doc/notes/`:

| Command | What it does |
|---|---|
| `make crossed` | the shortest bench of each block at the crossed corners of `sweeps/crossed.toml`, with the servo channel's own `lock` bench (the lock sequence of the capture bench without the channel's readout) |
| `make logic` | the sequencer's logic bench and reset test at RTL and on the routed netlist |
| `make lock-search` | the trim search against a fixed-bias reference chain held at every code, at the five corners |
| `make small-cap` | the gain of a cell whose capacitor is 20% smaller, at the five corners |
| `make lead-mismatch` | the offset of the two lead-element paths over ten mismatch samples at tt |
| `make schematic-compare` | netgen and a parameter check of each drawn leaf against the generated sheet it replaced |
| `make layout-png` | the PNG of the array layout in `doc/` |

`make test` on a clean clone of commit 2317072 took about 47 minutes on the idle eight-core machine, within the 75 minutes that CI allows, and CI printed 331 minutes of ngspice time, the sum of the wall times of its runs with eight runs at a time (capture 173, transfer 83, pedestal 28, readout 21, skew 20, amp_loop 3, bandwidth 2 in both configurations). The same decks printed 403 minutes in the 61-minute run of d456049. That is over the aim of 330 minutes, which leaves room for the model bench and its fault, and the note on CI time gives each bench's cost and the cuts that were tried, kept and refused. While you design, run one bench at one corner, for example `signoff sim signoff/holdbank.toml readout --corner tt -D worker=NAME`, which keeps its runs in `build/signoff/holdbank-NAME.sim.readout`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | single supply |
| vin | input | 0.6 to 1.2 V | analog input from a 50 ohm source |
| vb, vc | input | 0.6 V | readout and write references, tied together at the host |
| ibias | input | 10 uA | sourced into a diode-connected NMOS in readout_amp |
| enable | input | logic | low resets the sequencer and precharges vctrl to vb. Hold enable low while vdd ramps up, because the sequencer has no power-on reset |
| a_in | input | logic, 4 ns high | its falling edge starts the burst |
| a_ref | input | logic, 4 ns high | rises 16 ns after the falling edge of a_in; 20 MHz pairs while calibrating |
| rd_clk | input | logic, 20 ns high | 10 MHz, 17 pulses per readout |
| out | output | 0.55 to 1.2 V | held samples, 2 pF load |
| lock_done | output | logic | high once the trim search and 16 servo pairs are done |

The held samples sit below the input, because every write switch and the coupling of each bottom plate to its own and the next write line leave the same charge on its cell when it opens. On the extracted array the `pedestal` bench gave -47.7 mV at tt without mismatch (commit d099cea), and the `capture` reads sit about 45 mV below the input. On the schematic, with the single read switch, the same bench gave +45.4 mV (commit 100a717), so most of the pedestal comes from the coupling in the layout. The pedestal is common to all cells and is removed with the offset. A 1.2 V input therefore reads near 1.14 V at out, with the read gain of about 0.984.

## Operation

**Calibration.** While enable is low the sequencer holds vctrl at vb and the charge pump off. After enable the host sends A_in and A_ref pairs at 20 MHz. The first pair settles the bias, and on the falling edge of A_ref of each of the next four pairs the sequencer reads the phase detector's early flag and settles one bit of the 4-bit starving trim, MSB first. After the fourth bit the sequencer releases vctrl to the charge pump, and lock_done rises 16 counted pairs later (21 pairs, 1.05 us). A pair counts only when A_in fell exactly once between the rise of the previous A_ref and the rise of its own, so a pair with a stray A_in and the pair after a missing A_ref change nothing, and the search and lock_done then come one or two pairs later. lock_done is still a count of pairs and does not watch the detector (see Open items). Raise enable while A_in, A_ref and rd_clk are idle, because enable reaches the sequencer's registers with no synchroniser. The search reruns only when enable is taken low.

**Capture.** The leading edge of A_in closes all 16 write switches within about 1.2 ns, and every cell tracks the input. The input switch is boosted while write line 16 is high, so from then until the burst ends its gate sits a fixed voltage above the input and its resistance (about 10 to 20 ohm) does not follow the input level. The falling edge of A_in at t_in runs through a lead element and then down the delay chain, whose elements delay only falling edges, and opens write switch i at t_in + T_lead + i T. A_ref passes a gate of the same kind and an identical lead element, so the servo sets 16 T equal to the time from the falling edge of A_in to the rising edge of A_ref, and T is 1 ns when A_ref follows 16 ns later.

**Readout.** Send 17 pulses of rd_clk at 10 MHz, 20 ns high, and sample out 75 ns after each falling edge. The first rising edge enters read mode. wr_en then blocks A_in and A_ref, M_in opens, and M_out closes after it. While rd_clk is high the reset switch holds out and the read bus at vb. When rd_clk falls, the reset switch opens, and 1.57 to 3.80 ns later, depending on the corner, rd_en closes the read switch of the cell that the pointer selects (nonoverlap_ns of the `capture` bench in the sign-off run of d456049, amplifier schematic). The pointer and read mode step on ptr_clk, which readout_amp forms as rd_clk AND NOT rd_en, so the pointer can only move after rd_en has fallen. The 17th rising edge ends read mode. Readout is destructive, and the cells keep their samples only until the next A_in. vin still reaches out through the open M_in, so a fast input that keeps running through readout moves the read values by more than the 0.5 mV settling band. A 100 MHz sine on vin from the eighth read on failed in this way in one run of the whole channel at tt (extracted array, other leaves schematic), which is not one of the benches. The settling figure of the results table holds with vin quiet during readout.

**Idle gap.** lock_done is a count and does not watch vctrl, which droops through the leakage of its capacitor while no pairs arrive. Send the capture pair within 4 us of the previous pair. After a longer gap, take enable low and relock.

## Blocks

| Block | View | Contents |
|---|---|---|
| sampling_array | xschem leaf `xschem/sampling_array.sch`, Magic layout `layout/sampling_array.tcl` | 16 cells of a 50 fF cap_mim_m3_1, a 7/0.15 um write switch and a T read switch (two 1.3/0.15 um in series, the middle node held on vc by a 0.42/0.15 um shunt while the cell is idle), one row at an 8 um pitch with a dummy at each end, the read bus below the switches; M_in (native NMOS 20/0.5 with an LVT transmission gate, and a bootstrapped native NMOS 100/0.5 with a 1.25 pF boost capacitor); M_out; break-before-make of the two; 16 read-line AND gates; write line 16 buffered for the boost window, its copy run beside cell 16 as the next write line |
| readout_amp | xschem leaf `xschem/readout_amp.sch` | two-stage Miller OTA with an LVT PMOS input pair and a poly nulling resistor; reset switch with a charge-cancelling dummy; rst and rd_en non-overlap generator with RC delays; ptr_clk gate; master bias diode |
| delay_chain | xschem leaf `xschem/delay_chain.sch` | polarity gates and wr_en gates with matched A_in and A_ref buffers; a lead element (four times an element, loaded by four write-switch gates at vc) in each path; 16 five-transistor starved elements and a dummy; 4-bit trim (base 3.16/1 and binary units of 0.47/1.55, so that code 0 is slower than 1 ns at ff, 1.62 V, 105 C and code 15 faster at ss_m40: 1014 ps and 954 ps in `lock_search` on the chain schematic, commit 3f7aae9) and vctrl bias generator |
| phase_detector | xschem leaf `xschem/phase_detector.sch` | edge latches cleared by A_in, tap and ref both taken on their falling edges; early mutex; charge pump whose pulses end at the earlier of the normal reset and a bound of about 3 ns at tt (1.95 to 4.64 ns over the corners and crossings, `pd_lone` on the phase_detector schematic, which commit b273627 leaves as it was), with idle current steered into a dump follower of vctrl; pump capacitor shared onto C_s (four times C_p) only after a complete pair; restore and precharge switches |
| sequencer | SystemVerilog `rtl/sequencer.sv` | trim search, handover, lock count, read mode and pointer |
| holdbank | SPICE `design/holdbank.spice` | the four leaves, and the sequencer in d_cosim with a sky130_fd_sc_hd buffer on each output (`design/sequencer.spice`) |

Every leaf is drawn in xschem, with symbols for the sampling cell, the chain element, each lead element, the polarity gate, each gate size and each transmission gate, and the sheets are the sources. `make` netlists every leaf with xschem into `build/xschem/` and draws the array with Magic into `build/layout/`. Design notes, one per design failure with its cause and fix, are in `doc/notes/`. The review of the plan is in `doc/design_review.rst`.

## Benches

Every bench but flow is a plain ngspice deck in `benches/`, listed in the fragments `benches/*.toml` that the configurations include. `signoff/holdbank.toml` holds every locked row on the whole channel, with the array simulated from its extracted layout. `signoff/sampling_array.toml` signs off the drawn array alone (DRC in the kit's KLayout deck and Magic's full rules, LVS, capacitance extraction and the bandwidth row). Figures that need more than a `.meas` are computed by scripts in `scripts/`, each tested in `tests/`.

| Bench | Circuit | Figures |
|---|---|---|
| capture | whole channel with the sequencer in d_cosim: enable, the trim search and servo up to pair 30, pair 31 without A_ref, pair 33 with A_ref 6 ns early, a 3.95 us gap, the capture pair with a 50 MHz sine written at pi/2 at cell 1, an A_in during the fifth read, 17 reads sampled at 75 ns | fs_ghz (worst of locked, after the drop, after the early A_ref and after the gap, which is the capture pair), lock_time_us, servo_gain, lock_error_ps, search_ref_delay_ns, fit_residual_mv (fails on a wrong count, gap, lock order, amplitude or phase), read_pulses, nonoverlap_ns, power in each mode |
| bandwidth | array from 50 ohm, every write switch pulsed closed, a 20 mV step at 0.6, 0.9 and 1.2 V, taken in the time domain because the boosted gate has no operating point; in the channel's configuration the readout amplifier holds aout and rbus, and in the drawn array's own (`bandwidth_alone.sp`) both are tied to the reference through 10 ohm | bw_mhz (worst cell and level), the lag of cells 1 and 16 at each level and its change, R_in |
| pedestal | array, amplifier and chain at a fixed vctrl; one capture at 0.9 V and 16 reads; 10 mismatch samples | offset_spread_mv and each cell's offset |
| transfer | as pedestal at 0.6, 0.75, 0.9, 1.05 and 1.2 V, then a ramp | gain_spread_pct, nonlinearity_pct, cell 1 and cells 2 to 16 apart, held_rate_ratio (the rate of the held samples' effective instants over the write-line rate of the same run) |
| readout | array and amplifier into 2 pF; each extreme read after a long reset and after the other extreme | settle_ns, slew_ns, tau_ns |
| amp_loop | amplifier with its real feedback in reset and in read (out at 0.65 V and 1.28 V), 2 pF | phase_margin_deg, crossover and margin of each, follower loop gain, read-mode amplifier gain at both ends |
| skew | chain at a fixed vctrl with the array as load, 10 mismatch samples at tt and one run without mismatch at every corner | skew_rms_ps |
| logic | command bench: the sequencer's self-checking testbench and its reset test in Icarus, on the RTL and on the routed netlist with the kit's functional cell models, with a behavioural chain and detector | failures, reset_unknowns, listed_misses (cases of a part not built yet, counted apart) |
| edge_time | chain input paths from a 50 ohm host with 0.1, 1 and 2 ns edges, code 8, vctrl at vb | shift_ps, the change of the offset that the servo adds to 16 T (no row yet) |
| flow | command bench on the sequencer's routed layout from `make flow`, timed again in OpenROAD at the slow and the fast corner apart, with no analog corner | setup_slack_ns, hold_slack_ns (worst of both corners), route_violations |

## Open items

`signoff/pending` lists every row that is not met, with its best figure, and every part of the specification that is not built yet, and CI prints it after every sign-off run. The parts not built are the behavioural model with its rows and fault, and the sequencer's own power in the power row. It also lists the two skew stretch rows and these faults of the lock, each with its review in the design review (review of the lock faults):

| Item | What is wrong | State |
|---|---|---|
| lock_pull_in | a pair whose pump pulse reached its bound is never shared, so a search that ends beyond the bound leaves the servo dead | pairs without exactly one A_in are dropped (built); the pull-in is not built |
| lock_done_count | lock_done is a count of pairs | the window flag is not built, and the detector's static offset (207 ps at ss_m40, `pd_lone` on the detector schematic, note on crossed corners) must be cut first |
| lock_edge_time | 16 T follows the host's edge time, -322 to +47 ps from 0.1 ns to 2 ns edges over the corners (`edge_time` on the chain schematic, working trees of commits 0a06383 and c72d50d) | the planned comparators failed review; first stages timed on the same direction of edge are still to be designed |
| lock_early_ref | after lock an A_ref early by less than the pump bound is shared at full gain | not built |
| sequencer_read_mode_crossing | read_mode gates the registers on a_ref's falling edge with no synchroniser | every readout in the benches starts after lock_done |

Until these are built, send A_in and A_ref edges of 0.1 ns or less (a kit buffer beside the pins), never an A_ref early after lock_done, and start a readout only after lock_done.
