# Readout amplifier DC gain

The amplifier budget in the Holdbank architecture asks for at least 66 dB of DC gain. The design in the schematic reaches it at tt and sf_m40 only.

| Corner | dc_gain_db |
|---|---|
| tt | 87.4 |
| ss_m40 | 54.8 |
| ff_105 | 58.0 |
| sf_m40 | 71.1 |
| fs_105 | 42.4 |

The figures are `dc_gain_db` from the `amp_loop` bench on the readout_amp schematic, the return ratio at 10 Hz in write mode, where M_rst closes the loop with a feedback factor of 1.

## Cause

The input pair is pfet_01v8_lvt of 0.5 um, which the gate load on the read bus keeps short. At 105 C its threshold falls to about 0.2 V and its intrinsic gain to about 13 to 15, so the first stage gives about 20 dB at fs_105. At ss_m40 the threshold rises to about 0.7 V, the pair needs about 0.85 V of gate drive, and the tail current source M5 is left with under 0.2 V at 1.62 V. Both limits follow from an input common mode of 0.6 V on a 1.62 V supply.

## Attempts

These came from a sizing deck of the amplifier alone with 3 pF on out and 75 fF on the inverting input, run in ngspice outside `signoff sim` and not kept in the project.

| Attempt | Change | DC gain, worst corner |
|---|---|---|
| 1 | pfet_01v8 current mirrors | no headroom, the PMOS diode needed 1.2 V of gate drive at tt |
| 2 | pfet_01v8_lvt mirrors of 0.5 um, pair 12/0.35, nfet_01v8 loads | 35.8 dB at fs_105, pair at the edge of saturation |
| 3 | mirrors of 1 um, pair 6/0.5 | 44.6 dB at ss_m40, tail in triode |
| 4 | nfet_01v8_lvt loads 16/1, pair 12/0.5 | 51.6 dB at ss_m40 |
| 5 | pair 24/0.5 and PMOS mirrors at half the current density | 42.4 dB at fs_105, 54.8 dB at ss_m40 (`amp_loop`) |

Attempt 5 is the design in the schematic, chosen for reset speed and margin rather than gain. Within the readout row the gain error cancels, because each read is held to the long-reset value of the same cell. It does not cancel in the transfer bench. With about 0.25 of feedback factor in read, 42 dB leaves a gain error near 1.6% at fs_105, and the part of it that changes with output level adds to the nonlinearity row. The transfer bench has not been run against this schematic. A longer input pair would raise the gain at the cost of read bus capacitance and read loop crossover, and a cascoded first stage does not fit at 0.6 V common mode on 1.62 V.
