# Sampling array read bus coupling

In a read, the selected cell's bottom plate sits on the read bus at V_B and the amplifier drives the top bus until the charge of that cell is back on its capacitor. The other fifteen cells hang on the same top bus with their bottom plates floating, so each of them follows the output with a fraction k = C/(C + C_p) of its swing, about 0.83 with the junctions of the write and read switches. Any capacitance C_c from an unselected bottom plate to the read bus then pulls charge out of the virtual ground while the output rises, and the feedback returns it through the cell being read. The read gain becomes about 1 - 15 k C_c / C. With C near 47 fF, 0.1 fF per cell costs 2.7% of gain, and the error grows as C shrinks, so the gain no longer ignores the cell's capacitor.

## Failure

The first drawn array ran the read bus on metal3 at y = 20.6 um, between the switches and the capacitors. Each cell's bottom-plate strap (metal2) crossed it on its way up to the capacitor, and the read switch's source strap ran up beside the bottom strap for 4 um. The extraction gave 0.72 fF from every bottom plate to the read bus. The whole channel then read a 50 MHz sine 16% small at every corner (`capture`, tt, commit 65cef6e: fitted amplitude -16.0%, fit residual 0.98 mV about the smaller sine), while the same tree on the schematic array read it within 1% (commit d4afb05 with `--schematic`: -0.99%, residual 1.54 mV). The transfer bench did not show it, because its rows hold the spread and straightness of the gains, not their common value.

The search for the cause first suspected the chain changes. A capture at tt on each step of the history separated them:

| Commit | Chain | Array | Fitted amplitude | Residual (mV) |
|---|---|---|---|---|
| 12bb096 | steered element | schematic, bootstrapped M_in | -0.37% | 0.10 |
| 65cef6e | steered element | extracted | -16.0% | 0.98 about the fit |
| 1db86cf | steered element, wr16 buffer | extracted | -16.0% | 0.16 about the fit |
| bb72f0f | steered element, lead elements, bounded pump, wr16 buffer | extracted | -16.0% | 0.10 about the fit |
| d4afb05 | five-transistor element, lead elements, bounded pump | schematic | -0.99% | 1.54 |

Waveforms of the 65cef6e capture against 12bb096 showed the same sampled voltages on the cells and the same bottom-plate charge before the first read. In the first read the output settled at 1.137 V in place of 1.222 V, with the selected bottom plate on the read bus at V_B in both, so charge had left the virtual ground during the read.

## Fix

The read bus now runs on metal3 at y = 12.45 um, below the switches and above the vc rail. Each read switch's source goes through a short metal2 jog and a via2 onto a metal3 riser down to the bus, so no bottom-plate metal crosses or runs beside the read bus. The extraction gives 0.195 fF from each bottom plate to the read bus. About 0.12 fF of it is inside the read switch itself, between its drain and source contact strips, and 0.05 fF between the two via1 pads beside it. Only 0.016 fF comes from the bus. DRC, LVS and the bandwidth bench pass on the new layout (`signoff run signoff/sampling_array.toml`).

| Layout | Bottom plate to read bus, per cell | Fitted amplitude at tt |
|---|---|---|
| read bus between switches and capacitors | 0.72 fF | -16.0% |
| read bus below the switches | 0.195 fF | -5.7% (residual 1.12 mV, `capture`, tt, commit b753116) |

The rest is in the read switch, so a lower figure needs a different switch. The cell now reads through a T switch whose middle node is held on vc while the cell is not selected, which leaves 0.036 fF from each bottom plate to the read bus (see the note on the sampling array read switch).
