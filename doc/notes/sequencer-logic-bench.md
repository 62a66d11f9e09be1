# Sequencer logic bench

The `logic` bench runs the sequencer in Icarus twice, once as RTL (`rtl/sequencer.sv`) and once as the routed gate netlist with the kit's functional cell models (`sky130_fd_sc_hd`, `FUNCTIONAL` and a unit delay of 1 ns on every flip-flop). Each time it runs a self-checking testbench (`rtl/tb/sequencer_tb.sv`) and a reset test (`rtl/tb/sequencer_reset_tb.sv`). `scripts/logic_bench.sh` compiles and runs all four, adds up the figures of both views and exits non-zero if a compile or a run fails, or if the gate netlist is missing.

| Figure | Meaning | Row |
|---|---|---|
| failures | failed checks of the testbench, RTL and gate level added | logic_bench |
| reset_unknowns | output bits neither 0 nor 1 after reset, RTL and gate level added | logic_reset |
| listed_misses | cases that are known to fail, counted apart from failures and named on stderr (none at present) | none, each listed in signoff/pending |

## Behavioural chain and detector

The testbench wraps the sequencer with a behavioural delay chain and phase detector (`rtl/tb/chain_detector.sv`). The delay from the falling edge of a_in to tap is 16 ns + (target + 0.5 - code) x 1 ns + the servo's correction (a step of 62.5 ps per element, about 6% of T), so the target code is the highest code whose chain is not early, as the search in the circuit finds it. The detector latches early on the rising edge of a_ref. Every rising edge of a_in clears the detector's edges and overtakes a falling edge still in the chain. A pair in which both edges arrived moves the servo's correction by half the pair's error, but only if cp_en was high and hold low when a_ref rose. While hold is high the correction is held at zero, as vctrl is precharged to vb.

The host sends a_in and a_ref pairs at 20 MHz (a_in 4 ns high, a_ref rising 16 ns after a_in falls, 4 ns high), and rd_clk at 10 MHz, 20 ns high. ptr_clk is rd_clk delayed by 0 to 3 ns. The outputs are sampled 1 ns before a_ref rises and 10 ns after it falls, and in a read as rd_clk falls and at the host's sample time 75 ns later.

## Checks

A pair counts when a_ref falls, but only if a_in fell exactly once between the previous rise of a_ref and this one. The sequencer keeps a 3-bit count of the falls of a_in in Gray code, reads it as a_ref rises, and compares it with the count it read at the previous pair, so a pair with a stray a_in and the pair after a missing a_ref, which carries two falls of a_in, change nothing. An a_in that falls while a_ref is high counts for the next pair, because a_ref's timing edge is its rise, and the Gray code changes one bit per a_in, so a fall of a_in that meets the rise of a_ref is read as one count or the other. The testbench keeps its own count of the a_in it sent and checks every pair against it. Counted pair 0 settles the bias, pairs 1 to 4 each settle one trim bit, MSB first, and hold falls and cp_en rises as pair 4 ends, so pair 5 is the first pair with the pump on. lock_done rises as pair 20 ends (21 pairs after enable).

| Case | Checks |
|---|---|
| search | for each of the 16 targets, the code on trial in every pair, the code found, hold and cp_en in every pair, trim held after the handover, lock_done in every pair, read outputs idle, a residual between 0 and 1 ns on pair 5 and a servo error under 250 ps on pair 20 |
| read | after lock, four readouts of 17 edges with ptr_clk 0, 1, 2 and 3 ns late: cells 1 to 16 selected in order and exactly one-hot, read mode left after edge 17, wr_en low through the whole read, trim, cp_en, hold and lock_done unchanged |
| enable low in search | enable falls between the rising and the falling edge of a_ref in pair 2. Every output returns to its reset value, and a new search finds the code again |
| enable low in read | enable falls during the ninth read edge. Every output returns to its reset value, a new search finds the code again, and a full readout follows |
| missing a_ref in search | pair 0, 2 or 4 has no a_ref (targets 13, 7 and 1). No output moves on that pair or on the next, and the code, the handover and lock_done come one a_ref later, so hold falls after the sixth a_ref |
| missing a_ref after lock | pair 23 has no a_ref. No output moves |
| stray a_in in search | a second a_in, 4 ns high, rises 6 ns after the first falls in the pair that settles the MSB, for target 3. No output moves on that pair, the code found is 3, and hold falls after the sixth a_ref |
| a_in inside a_ref | search pair 2 has no a_in before its a_ref, and one a_in falls while that a_ref is high (target 6). No output moves on that pair or on the next, which carries two falls, and hold falls after the seventh a_ref |

The reset values are trim 1000, hold high, wr_en high, and cp_en, read_mode, ptr and lock_done low.

## Listed misses

No case is listed at present. A case that is known to fail is kept in the testbench, counted in listed_misses rather than in failures, named on stderr, and given a row in signoff/pending.

The stray a_in case was listed while the sequencer counted every fall of a_ref. In the circuit a stray a_in clears the detector and relaunches the chain, so ref arrives first and the detector reports late, and target 3 ended at code 8. Run against that sequencer with an unused a_in port, the present testbench counts 83 failures at RTL in the stray a_in and missing a_ref cases, and none in the others.

## Reset test

Every register of the RTL and of the cell models starts unknown. The test first checks that all 25 output bits are unknown, and stops with an error if any is known, because such an output comes from no register that starts unknown. Enable then falls from unknown to low, so the reset edge cannot race the start of the always blocks, and stays low while a_in and a_ref run eight pairs and ptr_clk four edges. The test prints the number of output bits that are then neither 0 nor 1.

## Running it

| Command | What it runs |
|---|---|
| `make logic` | the bench on the routed netlist of the flow, `build/flow/sequencer.routed.v` |
| `make logic LOGIC_NETLIST=build/logic/sequencer.yosys.v` | the bench on a plain Yosys netlist against the tt Liberty, built first, for use before the flow has run |
| `signoff sim signoff/holdbank.toml logic --corner tt -D worker=logic` | the bench as sign-off runs it, with its figures judged |

The logs of each run are under `build/logic` (or the run's own folder under sign-off), one per view and test. On the working tree of the commit that reads the count in Gray code as a_ref rises, the bench gave failures = 0, reset_unknowns = 0 and listed_misses = 0 with the routed netlist of `make flow` (`signoff sim signoff/holdbank.toml logic --corner tt`). The a_in inside a_ref case gives failures against the sequencer of commit 95ea89e, which read the count as a_ref fell. The planted fault `sequencer_lsb_first` makes the search settle its bits LSB first. Applied to a copy of the RTL, it gives 1027 failures at RTL. The fault run does not rebuild the routed netlist, so the gate level still passes.
