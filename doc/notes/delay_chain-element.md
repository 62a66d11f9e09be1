# Delay chain element and bias

Each of the 17 elements (16 and a dummy) is a starved inverter and a plain inverter. The starving device is an LVT PMOS of 2/3 um in two fingers, with its source on vdd and its gate on the bias line vbp. The switch PMOS sits between its drain and the starved node, and an NMOS pulls the starved node down. When the input falls, the starved node rises at the starving current and the write line falls about 1 ns later. When the input rises, the NMOS discharges the starved node at once, so the leading edge runs down all 16 lines within about 1.2 ns at tt and 1.9 ns at ss_m40 (from a_in at the chain pin, in transients of the schematic outside `signoff sim`).

The bias line is the gate of nine diode-connected copies of the starving device. The current into them is the sum of three parts, all mirrored from nbias:

| Part | Devices | Current at tt |
|---|---|---|
| base | nfet 3.8/1 | about 19 uA |
| trim, bit j | 2^j units of nfet 0.5/2 behind a switch on trimj | about 1.25 uA per LSB |
| vctrl | native nfet 1/0.5 with 200 kohm of res_high_po, through two mirrors, times 4 | about 13 uA at vctrl = vb |

Each element then carries a ninth of the line current, near 4.5 uA. The nine-fold diode sets the bias line's own time constant near 4 ns, so a trim step settles within the 30 ns from a search decision to the next trailing edge of A_in.

## Sizes

| Device | Size | Reason |
|---|---|---|
| starving PMOS (MPS) | LVT 2/3 um, two fingers | 6 um2 for matching, gm/I at most 5 per volt, LVT to keep vbp above 0.45 V at ss_m40 |
| switch PMOS (MPI) | 0.42/0.15 | smallest charge shared from its source node onto the starved node |
| pull-down (MNI) | 1.5/0.15 | fast leading edge |
| output inverter (MN2, MP2) | 2/0.15, 3/0.15 | drives a 7 um write gate in about 50 ps, and its gate is most of the starved node |
| diode (MPD) | 9 x LVT 2/3 | bias settling |
| vctrl converter (MNV, RV) | native 1/0.5, res_high_po_0p35 of 215 um | gain set by the resistor at every corner |

## Failures met

Every figure in this section is from ngspice runs of the delay_chain schematic outside `signoff sim` (a transient of one pair with 16 gates of 7/0.15 um as load, or an operating point), unless a bench is named.

**Bias line kick.** In the first netlist the switch PMOS sat at vdd and the starving PMOS at the starved node. While the input was high, the node between them fell by about 0.5 V through the starving device, and at the leading edge all 17 elements did this at once through the starving device's gate-source capacitance. The bias line fell from 0.88 V to 0.56 V at tt and recovered over many nanoseconds. The starving device now has its source on vdd, so its gate sees no source swing.

**Charge sharing.** With the starving device at the rail, its drain node sits at vdd while the input is high and is shared onto the starved node when the input falls. With an output inverter of 1/0.15 and 1.2/0.15 and a switch of 0.6 um, the share alone nearly crossed the inverter's threshold, and T was 191 ps at about 9 uA per element (tt, code 0, 3 diode units). The output inverter was raised to 2/0.15 and 3/0.15 and the switch cut to 0.42 um, which made T follow 1/I again.

**Starving device headroom.** A pfet_01v8 of 5/1.2 um needs 1.35 V of gate drive at 10 uA at ss_m40, which left vbp at 0.27 V and no room for the trim mirrors. The LVT device of the same size needs 0.92 V.

**gm/I.** A starving device of 3/2 um reached 5.45 per volt at 8 uA at ss_m40. At 2/3 um the operating point gives 4.85 per volt at code 8 and 4.48 at code 15 at ss_m40, and 4.31 at code 3 at tt.

**Native device bins.** The kit's nfet_03v3_nvt has no model bin for a width of 4 um at a length of 1 um, and ngspice stops with "could not find a valid modelname". The converter uses 1/0.5, which is a bin.

**Bench measures.** The first `chain_settle` run could not evaluate `0.5*vdd` in its measures, because the vdd vector was not saved. Every bench of the chain now saves v(vdd).

## Trim LSB

The `lock` bench prints `trim_lsb_pct`, the largest step of T between two adjacent codes as a share of T, over all 16 codes of its fixed-bias reference chain. The specification's budget is 6% of T.

| Attempt | LSB unit | Runs | trim_lsb_pct |
|---|---|---|---|
| 1 | nfet 0.5/2 | `lock`, tt, delay_chain schematic | 6.16 (between codes 0 and 1), 5.86 at the code found |
| 2 | nfet 0.47/2 | `lock`, tt and ss_m40 | 5.77 (tt), 4.29 (ss_m40) |

The largest step is always at code 0, where the line current is smallest. More base current would shrink it, but tt already needs code 2 to reach 1 ns, so the base current cannot rise without losing the bottom of the range at tt. The LSB was cut by 6% instead, which keeps ss_m40 (code 14 in attempt 1) inside the range.

The base and the trim unit were resized in commit b273627 (base 3.16/1, unit 0.47/1.55), so that code 0 reaches 1 ns at ff, 1.62 V, 105 C; see the note on the trim range.
