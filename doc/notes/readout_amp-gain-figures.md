# Readout amplifier gain figures

The `amp_loop` bench used to print one DC gain, the return ratio at 10 Hz in write mode. At fs_105 it gave 42.4 dB. With a read feedback factor near 0.3 that predicted a read gain of 0.975 and a change of 0.44% for a cell whose capacitor is 20% smaller. The transfer bench gave 0.9949 and 0.08% at the same corner, which implies about 57 dB. One of the two figures had to be wrong.

## Cause

The write-mode figure is not the amplifier's differential gain. In write mode M_rst ties the read bus to out, so the amplifier is a follower and its input common mode moves with the output. The first stage's common-mode response then adds to its differential response, and at the hot corners, where the tail's output resistance is low, it sets the figure. In read the read bus is a virtual ground held at vb, so the common mode stays put and the differential gain applies. The transfer bench is therefore right, and the old figure only described the follower.

A second trap was met while checking this. In read the read bus floats, and vb reaches it through the gate capacitance of the input pair and the tail node, so the return ratio taken from H = v(rbus) / v(vb) reads high. At ff_105 it exceeded the amplifier's own gain. The read-mode gain is therefore taken from the node voltages, v(out) / (v(vb) - v(rbus)), at 1 kHz.

## Figures

From `signoff sim signoff/holdbank.toml amp_loop` at the five corners on commit a00e480 (schematic). The read cases now sit at the ends of the output range, 0.65 V and 1.28 V.

| Corner | follower_loop_gain_db | read_amp_gain_low_db | read_amp_gain_high_db | phase_margin_deg |
|---|---|---|---|---|
| tt | 87.4 | 60.9 | 62.4 | 72.0 |
| ss_m40 | 54.8 | 77.8 | 71.4 | 74.5 |
| ff_105 | 58.0 | 52.3 | 49.6 | 64.9 |
| sf_m40 | 71.1 | 60.7 | 62.2 | 65.6 |
| fs_105 | 42.4 | 52.2 | 51.8 | 78.4 |

At tt and sf_m40 1 kHz lies above the dominant pole, so the read figures there understate the DC gain. At fs_105 the read gain of about 52 dB and the feedback factor of about 0.45 that the same run shows at 1 kHz (v(rbus) / v(out) of -7.0 dB) give a gain error near 0.6%, which agrees with the transfer bench's 0.9949. The read gain stays under the 66 dB of the plan's amplifier budget at ff_105 and fs_105. That budget served the gain spread and nonlinearity rows, which the transfer bench measures directly and which hold with a wide margin.

## Open point

The read-mode phase margin (pm_read_deg) still comes from the same return ratio, so it can read high in the same way. The phase margin row is set by the reset case at every corner, where the read bus is driven through M_rst and the formula holds. A read-mode margin from a loop-breaking method (two injections, one of voltage and one of current) has not been built.
