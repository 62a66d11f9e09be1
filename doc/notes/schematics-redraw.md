# Drawn leaf schematics

All four leaves (the readout amplifier, the sampling array, the delay chain and the phase detector) are drawn in xschem, and their sheets are the sources of their netlists. The grid writer and the generators have left the repository. The amplifier, its bias branch and the compensation are wired with real wires, and net labels only join one group to another (the reset switch, the phase logic, the non-overlap delays, the wire load).

## Gate symbols

Each gate has one symbol per size, with its own sheet of kit devices beneath it. Netgen does not apply instance parameters when it flattens a subcircuit: an inverter drawn with `wn` and `wp` parameters and instantiated at 0.42/0.84 was compared at its defaults of 0.84/1.68, so parametrised gates cannot be proven equal.

| Symbol | NMOS W (um) | PMOS W (um) | Used in |
|---|---|---|---|
| inv_0p42_0p84 | 0.42 | 0.84 | readout_amp |
| inv_0p84_1p68 | 0.84 | 1.68 | readout_amp, polarity |
| inv_2_4 | 2 | 4 | readout_amp |
| inv_0p65_1 | 0.65 | 1 | sampling_array |
| inv_1_2 | 1 | 2 | sampling_array |
| inv_0p42_1p26 | 0.42 | 1.26 | delay_chain |
| inv_1p5_3 | 1.5 | 3 | delay_chain |
| nand2_0p84_0p84 | 0.84 | 0.84 | readout_amp, delay_chain |
| nand2_0p65_1 | 0.65 | 1 | sampling_array |
| nand2_0p42_0p42 | 0.42 | 0.42 | sampling_array |
| nand3_0p84_0p84 | 0.84 | 0.84 | phase_detector |
| nand4_0p84_0p84 | 0.84 | 0.84 | phase_detector |
| nor2_0p42_1p68 | 0.42 | 1.68 | readout_amp |
| nor2_0p65_2 | 0.65 | 2 | sampling_array |
| nor3_0p42_1p68 | 0.42 | 1.68 | phase_detector |
| tgate_0p42_0p42 | 0.42 | 0.42 | phase_detector (steering) |
| tgate_0p84_0p84 | 0.84 | 0.84 | phase_detector (prerestore, restore, hold) |
| tgate_0p42_0p55 | 0.42 | 0.55 | phase_detector (share) |

Every device has L = 0.15 um and carries the junction areas and perimeters that the generators wrote. In every stack, input a is the transistor nearest the output and the last input is nearest the rail. Where a generator named the inputs the other way round (the NOR gates of the amplifier and of the array), the drawing swaps the nets onto the pins, so each transistor keeps its place in the stack.

Each leaf netlist carries the subcircuits of the gates it uses. A deck that includes two netlists with the same gate, such as the transfer bench with both arrays, gets identical definitions, and ngspice keeps the first one with the warning "redefinition of .subckt ..., ignored".

## Sampling cell

The cell symbol holds the MIM capacitor, the write switch MW and the T read switch (MR1, MR2 and the shunt MS, see the note on the sampling array read switch), and it is placed sixteen times in a row, in the order of the layout. Its pins are top, bottom, wr, rd, rd_n, vc, rbus and vss. The bottom plate is brought out as a pin, so the nets bottom1 to bottom16 stay at the array level, and the testbenches still probe v(xdut.bottomN). The read lines rd1 to rd16, their complements rd1_n to rd16_n (the outputs of the read-line NAND gates) and the mode switch gates are array nets, so no bench probe had to change. The middle node of the T is the cell's own net m, which the extraction names x_cellN_m.

The array with a smaller cell 16 is built by `scripts/small_cap.py`. It copies the cell subcircuit as sampling_cell_small, with the capacitor width scaled by 0.8, and points x_cell16 at the copy.

## Delay chain

The chain has three symbols of its own. Each has a sheet of kit devices beneath it and fixed sizes, for the same reason as the gates.

| Symbol | Pins | Contents | Instances |
|---|---|---|---|
| chain_element | a, y, vbp, vdd, vss | the five-transistor starved element (MPS, MPI, MNI, MP2, MN2) | x_el1 to x_el16, x_el17 (dummy on wr16), x_el18 (dummy on ref) |
| lead_element | a, y, vbp, vdd, vc, vss | the same five devices at four times the width, and MNW, the four write-switch gates on vc | x_lin (A_in path), x_lref (A_ref path) |
| polarity | a, invert, y, vdd, vss | two inv_0p84_1p68, the held-on pass gate and the two steering gates | x_pin (invert on vss), x_pref (invert on vdd) |

The elements are placed once each, in chain order along one row, with vbp, vdd and vss drawn as wires along the row. The starving diodes, the base mirror, the binary trim and the vctrl path are wired with wires as well. Labels only join the A_in row, the A_ref row, the bias network and the wire load.

Every net of the generated sheet outside an element keeps its name, so `v(xchain.wr0)` in the lead_paths bench still works. The nets inside an element move into its instance. For example, x5 and s5 of the generated sheet are now x_el5.x and x_el5.s, and MPS5 is now x_el5.MPS.

## Phase detector

The logic of the phase detector (the clear chain, the edge latches, the mutex, the late and dirty latches and the gates that form up, dn, share, pre and restore) is placed as gate symbols, 51 of them, and its eight transmission-gate switches as tgate symbols. The pump bias, the eight up and eight dn current units, the two pulse-bound timers with their 2 x 2 um MIM capacitors, the dump and restoring followers, C_p and C_s are drawn as transistors and wired. Device names, sizes and net names follow the generator (tap_n, ref_n and cp stay, because benches probe them), and the 12 wire-load capacitors are unchanged.

## Equality with the generated sheets

`make schematic-compare` netlists each drawn leaf and the generated sheet that it replaced, from commit 13d14fe for the amplifier and from commit 5b2a909 for the chain and the detector, which it takes from git history into build/compare. It then checks the port list and its order, runs `netgen -batch lvs` with the kit's sky130A_setup.tcl, and compares every device parameter with `scripts/device_params.py`, because the kit's setup drops ad, as, pd, ps, nrd, nrs and nf before netgen compares. Run it by hand. It is not part of `make test`.

| Leaf | Ports and order | netgen | Device parameters |
|---|---|---|---|
| readout_amp | same | circuits match uniquely, no property errors | all 83 devices the same |
| sampling_array | same | circuits match uniquely, no property errors | all 211 devices the same |
| delay_chain | same | circuits match uniquely, no property errors | all 199 devices the same |
| phase_detector | same | circuits match uniquely, no property errors | all 239 devices the same |

The chain and the detector were compared with the sheets of commit 5b2a909, the last that their generators wrote (`bash scripts/schematic_compare.sh 5b2a909 delay_chain` and `... phase_detector`). The sampling array was compared with the sheet of commit 13d14fe when it was drawn. It has changed since, by design (the bootstrapped input switch, the buffered write line 16), so `make schematic-compare` no longer takes it. Netgen merges parallel devices before it compares, so for the chain and the detector every device was also matched by its named nets, with the nets inside gate stacks left unnamed, and all agreed.

## Testbench figures

Each bench was run once at tt with `signoff sim signoff/holdbank.toml BENCH --corner tt -D worker=sch`, first on the generated netlists and then on the drawn ones.

| Bench | Figure | Generated | Drawn |
|---|---|---|---|
| amp_loop | phase_margin_deg | 72.023 | 72.023 |
| amp_loop | crossover_reset_mhz | 145.35 | 145.35 |
| amp_loop | crossover_read_mhz | 45.876 | 45.876 |
| amp_loop | dc_gain_db | 87.384 | 87.384 |
| amp_loop | x_read (Hz) | 4.6176e+07 | 4.6173e+07 |
| amp_loop | m_read (deg) | 89.371 | 89.372 |
| bandwidth | input_bandwidth (MHz) | 942.677 | 942.677 |
| skew | skew_rms_ps, no mismatch | 41.018 | 41.018 |
| skew | period_ps, no mismatch | 1005.7 | 1005.7 |
| skew | skew_rms_ps, 10 mismatch samples | 24.5 to 77.2 (sigma 18.7) | 24.8 to 65.6 (sigma 10.9) |
| pd_lone | on_time_mv, gain_mv_per_ns, static_ps (and its five other figures) | 2.783, 64.138, 43.391 | 2.783, 64.138, 43.391 |

The bandwidth bench gave every measure the same to the last digit. The amp_loop bench moved in the fifth digit of its read-phase figures only, because the drawn netlist lists the devices in another order and ngspice orders its matrix differently. The skew bench was run with `signoff sim signoff/holdbank.toml skew --corner tt --schematic`, on the sheet of commit 5b2a909 and on the drawn delay chain, with the same netlists of the other leaves. Without mismatch, all 16 write-line instants agree to the last digit. The mismatch samples use the same seeds but differ one by one, because ngspice draws the mismatch of each device in the order in which it expands the netlist, and the drawn netlist is hierarchical, so every device gets another draw. Only their spread can be compared. The pd_lone bench was run with `signoff sim signoff/holdbank.toml pd_lone --corner tt --schematic` on the generated and the drawn detector. The lock bench was not run on either drawing alone.
