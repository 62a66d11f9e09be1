# Integration tolerance in the channel benches

The first pedestal run at tt, with no mismatch, gave an offset spread of 0.82 mV, more than the whole 0.7 mV budget. The offsets alternated between about 43.6 mV and 45.6 mV in an irregular pattern (cells 3, 6, 9, 11 and 15 high), and each read had settled to within 10 uV well before the 75 ns sample, so the spread was made before the read.

The cause was the default relative tolerance of ngspice (reltol = 1e-3). It lets the integration of each write switch's turn-off err by about 1 mV on a 0.9 V sample, and the error depends on where the time steps fall against each write line's edge. The circuit itself was not at fault.

The pedestal, transfer and capture benches now set `reltol=1e-4`. The same pedestal run then gave a spread of 0.070 mV, with every offset between 45.55 and 45.80 mV (`pedestal`, tt, schematic, no mismatch). The tighter tolerance makes each run about 1.5 times slower. They also solve with KLU, which made a 400 ns stretch of the capture bench 3.5 times faster than the default solver.

## Run time

Taking the trim and pointer from host stimuli in place of the sequencer in d_cosim left ngspice at its default trtol of 7, which XSPICE devices otherwise force down to 1. The pedestal spread then rose to 0.49 mV, so these two benches set `trtol=1` themselves. A 520 ns stretch of the pedestal bench took 8988 time points with a 100 ps maximum step and 5012 with a 1 ns step, and the device load took three quarters of the time. The pedestal, transfer and capture benches therefore run with a 1 ns maximum step and leave the edges to the truncation error control. They and the lock bench now take a 10 ns maximum step (see the note on CI time): the first 1.95 us of the transfer bench at tt took 8,763 accepted steps in place of 10,034, and every read value moved by less than 14 uV. The whole pedestal run at tt then took 123 s in place of 241 s, with a spread of 0.076 mV and a pedestal of 45.69 mV against 45.67 mV (`pedestal`, tt, schematic, no mismatch).

## Lost solver options

When the transfer bench gained its second array, the edit that inserted it also removed the `.option` line above `.control`. The bench then ran at the default tolerances, and its first run at tt gave a gain spread of 4.1% and a nonlinearity of 4.1% FS, with the stored cell voltages spread over 46 mV at a 0.6 V input. A rerun of the first 320 ns with the options restored gave every cell within 0.2 mV before the readout. The line is back, and the same bench then gave 0.0075% and 0.0115% FS (`transfer`, tt, schematic). If a channel bench ever shows a spread of tens of millivolts with a settled readout, first check that its deck still sets the solver options.

## Parameters in measures

ngspice does not accept `meas tran NAME param='expression'` inside `.control`, and the pedestal and capture benches first failed on it. The input levels are now measured as the mean of v(vin) before each capture, which also checks that the source reached its level, and the capture bench passes its sine's parameters to the control block with `.csparam`.

## Resolution of the cell figures

Moving the host's pointer stimuli of the pedestal and transfer benches into one included file changed no circuit, yet the transfer figures moved by up to 0.02 percentage points (gain spread at tt 0.0075% before and 0.0054% after, nonlinearity at sf_m40 0.040% before and 0.036% after), because ngspice orders its matrix and its time steps differently. The pedestal bench at tt gave the same figures to the last digit. Read the gain spread and nonlinearity figures as good to about 0.02 points, which is a tenth of the tightest limit.

## Readout bench

The readout bench ran at the default tolerances with a fixed 100 ps step. Against the same deck with KLU, `reltol=1e-4` and `trtol=1`, its long-reset references were 12 mV lower (0.5678 V against 0.5807 V for the first read at tt), although settle_ns, which compares each read with a reference of the same run, moved by only 0.3 ns. The deck now sets the tight options and takes a 1 ns maximum step; against the tight options with a 100 ps step it left every reference within 0.2 mV, settle_ns at 28.47 ns and the non-overlap gaps within 1 ps, and it ran in half the time of the old deck (`readout` at tt, commit 3dd57bb, decks run outside `signoff sim`).

The larger step first moved tau_ns from 5.31 ns to 9.22 ns, because `scripts/settle.py` fitted the raw time points, which the simulator spaces unevenly. The script now puts each read on a uniform 10 ps grid before it finds the crossings and fits the tail, and a test checks that 1 ns steps on the tail give the figures of 10 ps steps. Both decks then gave tau_ns 5.43 and 5.44 ns.

## Skew bench

The skew bench ran at the default tolerances with a fixed 10 ps step. It now takes the channel benches' tight options and a 1 ns maximum step. At tt without mismatch, skew_rms_ps was 47.39 ps with the old deck, 46.65 ps with the new one and 47.17 ps with the tight options and a 2 ps step, and the new deck took 2,590 accepted steps in place of about 10,000 (commit 3dd57bb, decks run outside `signoff sim`).
