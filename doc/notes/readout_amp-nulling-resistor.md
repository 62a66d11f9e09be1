# Readout amplifier nulling resistor

The Miller capacitor Cc (17 x 17 um of cap_mim_m3_1, about 0.6 pF) is in series with Rz, a res_high_po_0p35 of 1.0 um (about 2 kohm at tt). With 1/gm6 near 300 ohm, this places the compensation zero in the left half plane near the reset crossover, which adds phase there. The value has two failure modes, met in this order.

## Resistor too small

A first sizing deck used res_high_po_1p41 of 0.5 to 1.5 um (about 380 to 630 ohm), close to 1/gm6. The zero then sat far above crossover and added nothing, and with 3 pF on out the margin was 39 to 58 degrees over the five corners. This ran on the amplifier alone with 3 pF on out and 75 fF on the inverting input, in ngspice outside `signoff sim`, and that deck is not kept in the project.

## Resistor too large

Rz of 2.5 um (about 3.5 kohm) raised the reset crossover at sf_m40 from 123 MHz to 161 MHz with 76 degrees of margin (`amp_loop`, sf_m40, readout_amp schematic). The margin looked healthy, but the zero then fell below the output pole and formed a slow pole-zero doublet. In the `readout` bench at tt the fitted settling time constant rose to 91 ns, and the read after a 1.2 V cell never came within 0.5 mV of its long-reset value in 80 ns. The length was returned to 1.5 um.

After the input pair was widened to 24 um, 1.5 um failed in the same way at a smaller scale. The reset crossover at ss_m40 rose to 259 MHz with 60.7 degrees of margin (`amp_loop`, ss_m40), and in the `readout` bench the reset settled with a time constant of about 2.3 ns, which left 0.79 mV on out at ss_m40 and 1.2 mV at fs_105. With 1.0 um the zero moves up to the crossover, the reset leaves 0.23 mV and 0.31 mV, and the margin is 64.9 to 78.4 degrees.

You should judge a change of Rz or Cc by both benches, since a margin from `amp_loop` alone does not show the doublet.
