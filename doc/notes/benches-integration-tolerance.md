# Integration tolerance in the channel benches

The first pedestal run at tt, with no mismatch, gave an offset spread of 0.82 mV, more than the whole 0.7 mV budget. The offsets alternated between about 43.6 mV and 45.6 mV in an irregular pattern (cells 3, 6, 9, 11 and 15 high), and each read had settled to within 10 uV well before the 75 ns sample, so the spread was made before the read.

The cause was the default relative tolerance of ngspice (reltol = 1e-3). It lets the integration of each write switch's turn-off err by about 1 mV on a 0.9 V sample, and the error depends on where the time steps fall against each write line's edge. The circuit itself was not at fault.

The pedestal, transfer and capture benches now set `reltol=1e-4`. The same pedestal run then gave a spread of 0.070 mV, with every offset between 45.55 and 45.80 mV (`pedestal`, tt, schematic, no mismatch). The tighter tolerance makes each run about 1.5 times slower. They also solve with KLU, which made a 400 ns stretch of the capture bench 3.5 times faster than the default solver.
