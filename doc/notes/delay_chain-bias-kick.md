# Delay chain bias kick

The steered element below is not in the design at present. It removed the bow, but it left the design while a capture failure of the whole channel was blamed on it, and the chain went back to the five-transistor element behind both lead elements. Its design is kept on record here for the next attempt.

## Integration

With the steered element, both lead elements, the bounded pump and the extracted array together, the `capture` bench at tt read the top of the 50 MHz sine 83 mV low (cell 1 at 1.136 V where the same bench on the five-transistor chain read 1.219 V), and the fitted amplitude came out 16% low. The steered element's leading edge was suspected first. It takes about 140 ps per element, so write line 16 rose 2.27 ns after write line 1 (ngspice on the tt skew deck of the merged chain, outside `signoff sim`), and the boost of the input switch, which starts when write line 16 rises, began only about 1.7 ns before cell 1 sampled.

That explanation was wrong. A capture at tt on each step of the history showed that the steered element with the schematic array read the sine within 0.4% (commit 12bb096, fit residual 0.10 mV), and that the drawn array alone took the 16%, through the coupling of its read bus to the bottom plates (see the note on the read bus coupling). The leading-edge ripple is still real. Before the steered element comes back, the boost window must be shown to settle at ss_m40 with it, for example by starting the window from write line 1, buffered beside cell 1 as write line 16 is beside cell 16, and the capture bench must run at every corner.

## Steered element

Each chain element is a starved inverter whose starving device carries its current at all times. The starving LVT PMOS has its source on vdd and its gate on vbp. A cascode LVT PMOS, whose gate is also on vbp, holds the starving device's drain (x) steady. From the cascode's drain (c) the current is steered in one of two ways:

| Element state | Input a | Write line y | Current goes | Starved node s |
|---|---|---|---|---|
| leading edge and pulse | high | high | through the feed PMOS into s, and to vss through the pull-down | held low |
| timing ramp | low | high | through the feed PMOS into s | rises at I/C |
| fired | low | low | through the dump PMOS to vss | held at vdd by the pull-up |

The feed PMOS is gated by the inverted write line (yb), so it turns off only after the write line has fallen and cannot conduct back from s once the pull-up has taken s to the rail. The dump PMOS is gated by the write line. The delay is set by the starving current charging s from ground to the output inverter's threshold, so no charge is shared onto s when the input falls.

The element has ten transistors, not the five of the specification's description of the chain ("five-transistor starved inverters"). Four are kept from the old element (starving device, pull-down and output inverter), its switch PMOS became the feed, and five are new (cascode, dump, pull-up and the two-transistor yb inverter). A six-transistor element with the cascode alone does not remove the kick (see below), so this departure is needed.

## Devices

| Device | Size | Gate | Note |
|---|---|---|---|
| starving MPS | LVT 2.8/2.9, two fingers | vbp | about 1.45 diode units of current |
| cascode MPC | LVT 1/0.35 | vbp | leaves MPS 0.2 to 0.3 V of drain voltage |
| feed MPF | LVT 0.5/0.35 | yb | c to s |
| dump MPDUMP | LVT 0.42/0.35 | y | c to vss |
| pull-down MNI | 0.6/0.15 | a | |
| pull-up MPU | 0.42/0.15 | y | |
| output inverter MN2, MP2 | 1/0.15, 1.5/0.15 | s | drives the write line |
| yb inverter | 0.42/0.15, 0.42/0.15 | y | |

The bias line itself is unchanged: nine LVT 2/3 diodes on vbp, fed by the base, trim and vctrl mirrors. The cascode shares vbp, so there is no second bias line to settle after a trim step, and the cascode's bias follows the trim code.

## Cause

In the five-transistor element the starving device sat in triode with its drain at vdd while its element was idle or its input high. When the element fired, the drain fell about 0.8 V and the device moved into saturation, which takes roughly a third of its channel charge off the gate. With 16 elements firing in turn, vbp sagged and recovered over several nanoseconds, and the intervals bowed. The same channel charge, shared onto s when the input fell, was most of the element's swing, so the old delay leaned on it.

## Attempts

Every figure is from the `skew` bench at code 2 with vctrl at vb and no mismatch, on the delay_chain schematic, unless another bench is named.

| Attempt | Element | Run | Period at tt | Residual |
|---|---|---|---|---|
| before | five transistors | commit 0abc378, tt | 1022.2 ps | 28.4 ps rms |
| 1 | cascode LVT 4/0.35 in two fingers, vcas from a diode-connected starving copy at about 6 uA | commit 044bd0d, tt | 295.5 ps | 8.9 ps rms (3.0% of the period) |
| 2 | as attempt 1 with a cascode of 0.42/0.35 | ngspice outside `signoff sim` on a copy of the tt deck of commit 044bd0d, the cascode narrowed | 1251 ps | 26.0 ps rms |
| 3 | steered, starving device 2.8/2.45 | commit 6a58181, five corners | 834 to 1172 ps | 2.5 to 4.1 ps rms |
| 4 | steered, starving device 2.8/2.9 | commit 2191e1b, five corners | see Results | see Results |

In attempt 1 the wide cascode sits in triode at vdd while the input is high, so its own channel joins the charge shared onto s, and the element fires almost at once. In attempt 2 the intervals still bow from 1256 ps down to 1236 ps and up to 1280 ps, as before, because the starving device still leaves triode when its element fires. A cascode can only shorten the drain swing, and the charge that reaches vbp comes mostly from the change between triode and saturation, not from the size of the swing.

A first steered element used an NMOS feed gated by the write line. In a transient of one element at tt (ngspice outside `signoff sim`, 3.8 uA into one diode unit), the feed shut as the write line fell through about 1.3 V, before the pull-up had turned on, and the write line hung there for about 6 ns. The PMOS feed gated by yb does not shut until the write line is low.

Attempt 3 cut the period at code 2 to 977 ps at tt and 834 ps at sf_m40. The trim search would then need a code below 0 at sf_m40, so attempt 4 lengthens the starving device to lower its current by about 15% and centre the range.

## Results

Commit 2191e1b, `skew` bench without mismatch, delay_chain schematic:

| Corner | tt | ss_m40 | ff_105 | sf_m40 | fs_105 |
|---|---|---|---|---|---|
| period_ps at code 2 | 1115.7 | 1150.6 | 1110.3 | 944.4 | 1341.7 |
| skew_rms_ps | 3.56 | 3.33 | 2.93 | 2.71 | 4.37 |

The stretch row skew_systematic holds this figure at every corner to 5 ps. What is left is mostly the last interval, which is about 14 ps longer than the others because write line 16 also carries tap into the phase detector (attempt 3 at tt: intervals of 869 to 870 ps and 884 ps for the last).

## Lock and power

The `lock` bench on commit 2191e1b, delay_chain and phase_detector schematics:

| Figure | tt | ff_105 |
|---|---|---|
| fs_ghz | 1.0042 | 1.0039 |
| lock_time_us | 1.045 | 1.045 |
| trim_code | 5 | 5 |
| servo_gain | 0.31 | 0.45 |
| lock_error_ps | +1.8 | -15.3 |
| chain power, calibration | 283 uW | 384 uW |
| chain power, idle | 255 uW | 343 uW |

At ff_105 fs_ghz was 0.9804 with the five-transistor element (`lock`, commit 1a4dd55), because element 1, driven by a sharp gate edge, ran faster than the others. That corner now reads 1.0039, which puts element 1 within a few percent of the others. Element 1's own delay was not measured. The chain draws about 160 uW more than the five-transistor chain at tt (125 uW in calibration, commit 1a4dd55), because every element now carries its current at all times. The code found at tt moves from 2 to 5, and the servo gain per pair falls from 0.58 to 0.31, which is still inside the plan's window of 0.2 to 0.8. The other three corners have not been run through the `lock` bench with the steered element. An estimate from the periods at code 2 above and the line currents at tt puts their codes near 0 (sf_m40), 6 (ss_m40) and 11 (fs_105), so sf_m40 has the least trim margin.

## Bias settling

The `chain_settle` bench steps the trim code from 0111 to 1000 and back, and compares the chain delay of the pair 30 ns after each step with a pair long after it. The limit is 0.1%.

| Run | settle_error_pct |
|---|---|
| commit 0abc378, tt | no figure: ngspice had not finished after 10 minutes |
| the element of attempt 3 with a 2.8/2.1 starving device (working tree between commits 044bd0d and 6a58181), tt | 0.0018 |
| commit 2191e1b, tt | 0.0083 |

The bench now solves with KLU, like the `skew` bench, to finish inside its time. It was run at tt only, so the slow corners are not shown.
