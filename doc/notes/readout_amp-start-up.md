# Readout amplifier start-up

Nothing in readout_amp biases itself, so the leaf has no start-up bench. The host sources 10 uA into the diode MB0, whose gate is nbias. MB1 mirrors nbias into the PMOS diode MB2, and the tail (M5) and the output current source (M7) mirror MB2. With ibias at zero every branch carries no current, and with ibias present the operating point is unique. The delay chain and the phase detector mirror nbias, so they inherit the same property.

The non-overlap generator is a pair of cross-coupled NOR gates, but each gate has one input that forces its output: read_mode low forces rd_en low and rst high, and while read_mode is high the gated read clock forces one side and releases the other only after its delay. The loop therefore has no state that an input does not set, and it needs no reset of its own.

You need a start-up bench only if a later change adds a self-biased reference, such as a beta multiplier, in place of the ibias pin.
