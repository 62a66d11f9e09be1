# Sequencer flow

The sequencer is taken from `rtl/sequencer.sv` to a routed layout on sky130hd by the stock OpenROAD-flow-scripts in `$FLOW_HOME`. You run it with `make flow`, which calls `scripts/flow.sh` with the configuration `flow/config.mk` and the constraints `flow/sequencer.sdc`. `make all`, and so CI, builds it too. The script empties `build/flow`, runs the flow there on at most 2 cores with OR_SEED fixed, and copies the routed netlist to `build/flow/sequencer.routed.v` for the logic bench. Synthesis reads the SystemVerilog through Yosys' built-in slang front end and gives 35 flip-flops (13 on the falling edge of a_ref and 3 on the falling edge of a_in) and about 70 gates.

## Constraints

Every delay is derated by 5% (0.95 early, 1.05 late, on cells and nets), every clock carries 0.1 ns of uncertainty, every input is driven by a sky130_fd_sc_hd__buf_2 and every output carries 5 fF, the input of a kit buffer and its wire.

| Port or path | Constraint | Reason |
|---|---|---|
| a_ref | clock, 50 ns, high from 0 to 4 ns | 20 MHz calibration pairs. The registers step on the falling edge |
| a_in | clock, 50 ns, high from 30 to 34 ns, falling edge | a_in falls 16 ns before a_ref rises, so the count of its falls reaches the a_ref registers 20 ns after the fall that clocked it |
| ptr_clk | clock, 100 ns, high from 0 to 20 ns, rising edge | 10 MHz read clock |
| early | input, 0.2 to 2.0 ns after the rise of a_ref | the detector latches early on the rise and the sequencer reads it on the fall 4 ns later, so the detector gets half of the high time |
| trim, hold, cp_en, lock_done | output, at most 45 ns and at least 0 ns against the fall of a_ref | each must settle within 5 ns of the fall, well inside the 30 ns before the next trailing edge of A_in |
| ptr, read_mode, wr_en | output, at most 90 ns and at least 0 ns against the rise of ptr_clk | each must settle within 10 ns, before rd_clk falls at 20 ns |
| enable to every reset pin | at most 5 ns, no hold check | enable is an asynchronous reset that changes only while the clocks are idle, so it is not timed as data |
| read_mode into the a_ref registers | at most 4 ns, no hold check | the host clocks are unrelated, so the crossing is only bounded |

The outputs have no minimum delay to meet, because the relations that protect a stored sample (the pointer against rd_en, M_in against M_out) are built in transistors.

## Corners and figures

The flow repairs and reports at two corners at once (CORNERS = slow fast), with sky130_fd_sc_hd__ss_100C_1v60 as the slow Liberty and sky130_fd_sc_hd__ff_n40C_1v95 as the fast one, and a hold margin of 0.1 ns. The `flow` bench in `benches/flow.toml` runs `scripts/flow_figures.py`, which times the final database again in OpenROAD, one corner at a time with only that corner's Liberty loaded. Each run extracts the routed wires with the kit's calibre-based OpenRCX rules (max at the slow corner, min at the fast one), reads `flow/sequencer.sdc`, and refuses the design if check_setup finds an unclocked register, an unconstrained end, an output without a delay or a loop. The script prints the smaller slack of the two corners. The route violations are the router's count after its last iteration, `detailedroute__route__drc_errors` in the metrics of the detailed-route step. A missing database or metrics file, a failed OpenROAD run, or a slack that is missing, unreadable or infinite fails the bench. The timing reports and extracted SPEF of each corner are left in `build/flow/timing`.

| Figure | Slow | Fast | Printed | Limit |
|---|---|---|---|---|
| setup_slack_ns | 0.184 | 1.632 | 0.184 | at least 0 |
| hold_slack_ns | 0.701 | 0.149 | 0.149 | at least 0 |
| route_violations | | | 0 | at most 0 |

The worst setup path runs from the register that reads the Gray count of a_in as a_ref rises, through the Gray decode and the pair check, into the pair count and the trim registers as a_ref falls, which is half a period of a_ref (its 4 ns high time) at the slow corner. The crossing of read_mode into the trim registers comes next, with 0.30 ns against its 4 ns bound. The worst hold path is the feedback of the binary count of a_in onto itself at the fast corner. These figures are from the flow bench of the sign-off run of `make test` on a clean clone of commit d456049 (the timing logs of `build/flow/timing`). The flow took about 3 minutes with 2 cores, and the bench takes 3 s.

## Crossings in the RTL

Three signals reach registers without a synchroniser, and the constraints rely on the host to keep them apart from the clock edges. read_mode, set by ptr_clk, gates the pair count and the trim search on the falling edge of a_ref. If the host starts a readout while the search is still running and the first rise of rd_clk falls close to a falling edge of a_ref, some a_ref registers can take the new read_mode and others the old one, which leaves the pair count and the trim code out of step. Once lock_done is high those registers no longer change, so a readout after lock is safe. The count of a_in falls is read in Gray code as a_ref rises, 16 ns after a normal a_in falls. A stray a_in that falls as a_ref rises changes one bit of the Gray code, so the sample is one count or the other, and the pair is judged as if that a_in came just before or just after a_ref. The rise of enable releases every register at once, so it must come while a_in, a_ref and ptr_clk are idle, as the capture bench does.

## Problems met

**Slack printed as zero.** The first timing script printed `setup_slack_ns = 0.0000` at both corners. `sta::worst_slack_cmd` returns seconds, so a slack of 0.8 ns was formatted as zero. The script now calls `worst_slack -max` and `worst_slack -min`, which return the slack in the Liberty's time unit (ns), and the figure script refuses a slack that is missing or infinite, since a figure of exactly zero would still pass the limit.

**Delay cells on the ports.** The first routed netlist had a sky130_fd_sc_hd__clkdlybuf4s15_1 behind early and ahead of every output, because the flow's buffer_ports picked the delay cell as its port buffer. The delay cell took 0.36 ns of the early path at the slow corner and gave every output a weak, slow edge into the kit buffer that follows it. BUFFER_PORTS_ARGS now names sky130_fd_sc_hd__buf_2, and the 27 port buffers are plain buffers.
