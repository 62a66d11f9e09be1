Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who got only the
requirements and the plan. They worked concrete cases by hand and ran no simulation. Each fault below
has its failing case, its severity, the fix taken and the run that covers it. A run named here is a
bench of ``signoff/holdbank.toml`` unless it says otherwise.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At V_C = 0.75 V the write and read switches sit at or below threshold at ss_m40, so R_w is tens
       of kilohms and the read switch puts a pole inside the read loop.
     - blocks input_bandwidth, readout_settling, phase_margin
     - V_B = V_C = 0.6 V, chosen from the switch window bench; wider write switch, PMOS LVT input pair.
     - ``switch_window`` and ``droop`` benches, then ``bandwidth``, ``amp_loop`` and ``readout`` at
       every corner
   * - R2
     - The follower leaves about 12.5 mV on the read bus after a 1.2 V read, and charge sharing moves
       the next read by 1.5 times that.
     - blocks gain_spread, nonlinearity, function_typical
     - Reset budget of 0.3 mV within 19 ns, which sets the amplifier's bandwidth and slew.
     - ``readout`` (each extreme read after the other extreme, settled to the long-reset value);
       ``transfer`` prints cell 1 and cells 2 to 16 apart
   * - R3
     - A 40 MHz amplifier at beta 0.4 gives tau = 9.9 ns, so a 1.2 V cell takes 77 to 96 ns at fs_105.
     - blocks readout_settling
     - Unity-gain bandwidth of at least 70 MHz at the worst corner, margin checked at beta 1 into 2.2 pF.
     - ``readout`` prints slew_ns and tau_ns; ``amp_loop`` prints crossover and margin in reset and read
   * - R4
     - The host sampled out 90 ns after the falling edge, 10 ns into the next reset.
     - blocks function, function_typical
     - out is sampled 75 ns after each falling edge of rd_clk.
     - ``capture`` checks rd_clk low at each sample; the pytest case with 85 ns fails
   * - R5
     - The source, M_in and every cell share one charging path, and the LVT gate is nearly off at
       ss_m40 and mid-range.
     - degrades input_bandwidth
     - Budget (50 ohm + R_in) C_bus + R_w C_i against 0.28 ns; a native NMOS beside the LVT gate.
     - ``bandwidth`` at 0.6, 0.9 and 1.2 V at every corner, worst cell and level
   * - R6
     - rst and the read lines came from identical buffers, which hold no minimum delay, so they could
       overlap and discharge the cell.
     - blocks function, function_typical
     - Non-overlap generator in transistors; read line = pointer AND rd_en in the array.
     - ``capture`` prints nonoverlap_ns and read_pulses, and fails the function rows when the gap is
       under 1 ns or the count is not 16
   * - R7
     - An A_in during a read overwrites cells k+1 to 16, and a missing A_ref lets the PFD pump until
       the next one.
     - degrades fs_locked
     - wr_en gates A_in and A_ref; the phase detector is cleared by A_in and pumps only after a
       complete pair.
     - ``capture`` drops one A_ref after lock_done and sends an A_in during the fifth read
   * - R8
     - The SNDR budget left out skew, and the starving devices and bias line were not budgeted.
     - stretch rows, lock_time
     - Error budget with every term, starving PMOS area and gm/I, bias line settled to 0.1% in 30 ns.
     - ``skew`` mismatch run; ``lock`` checks each search decision against the code found at a fixed bias
   * - R9
     - The read switch's channel charge gives 0.44 mV rms of offset, not 0.2 mV.
     - minor
     - Budget raised to 0.7 mV rms in total, inside the 1.5 mV limit.
     - ``pedestal`` mismatch run prints every cell's offset

Second review of the plan
-------------------------

A second reading of the plan found three cases, and each was run or analysed as listed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After lock the host stops the pairs and waits, vctrl droops through the leakage of C_s, and the
       first capture after a long gap is off in f_s while lock_done stays high.
     - degrades fs_locked
     - The longest gap between pairs and a capture is 4 us. After a longer gap the host takes enable
       low and relocks (see C2 below).
     - ``capture`` stops the pairs for 4 us after lock_done and includes the first pair after the gap in
       fs_ghz
   * - S2
     - The read pointer was clocked by raw rd_clk, and a synthesised flip-flop can move it before rd_en
       falls, so read line i+1 rises while M_rst is still closed.
     - blocks function, function_typical
     - The pointer is clocked by ptr_clk = rd_clk AND NOT rd_en, formed in transistors in readout_amp.
     - ``capture`` prints nonoverlap_ns and read_pulses
   * - S3
     - A readout in reverse order, an inverted output or a wrong common gain is again a sine of the
       written frequency, so the four-parameter fit passes it.
     - degrades function, function_typical
     - The capture bench also requires the fitted amplitude within 10% and the fitted phase at cell 1
       within 0.3 rad of the written sine.
     - pytest cases of the capture measurement with reversed, inverted, reversed and inverted, and
       half and double gain readouts

Review of the changes
---------------------

The three changes above were reviewed before they were built, by a reviewer who got only the
specification and the changed plan and worked the cases by hand, with a numpy sine fit for the phase
figures. Four faults were found, and the plan was changed again before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With read_mode clocked by rd_clk and the pointer by ptr_clk, the first and the 17th edge race.
       A synthesised netlist can leave the pointer at zero for read 1, so reads 2 to 16 return cells
       1 to 15.
     - blocks function, function_typical
     - read_mode and the pointer are one registered sequence clocked by ptr_clk alone. Outside read
       mode rd_en is low, so ptr_clk follows rd_clk and read_mode still rises at the first edge.
     - ``capture`` (16 read pulses, cell order by the phase check); the logic bench, when built, with
       ptr_clk 0 to 3 ns behind rd_clk
   * - C2
     - After a 100 us gap, 8 refresh pairs at a servo gain of 0.2 leave 168 ps of error, which with
       the other budget items exceeds the 300 ps f_s limit.
     - blocks fs_locked in use
     - The longest gap is 4 us. After a longer gap the host takes enable low and relocks, which costs
       21 pairs and is covered by the lock_time row.
     - ``capture`` with a 4 us gap at every corner
   * - C3
     - The f_s budget still booked 20 ps of droop for 2 us while the gap rule allowed more.
     - degrades fs_locked
     - The budget books 40 ps of droop for a 4 us gap, 220 ps in total against 300 ps.
     - ``capture`` prints f_s before and after the gap
   * - C4
     - With the sine written at 0.6 rad at cell 1, a readout that is both reversed and inverted lands
       0.28 rad from the written phase and passes.
     - degrades function, function_typical
     - The sine is written at pi/2 at cell 1, referred to the measured fall of write line 1. The worst
       errors are then 0.09 rad for a correct readout and 0.85 rad or more for any wrong one.
     - pytest cases of the capture measurement, each at a lag of 0, 0.3 and 1 ns

Review of the first cut
-----------------------

The first cut met every binding transistor row on the schematics at the five locked corners, with
little margin on two of them. A reading of its sign-off waves found the cases below. Rows F2 to F4
and F6 change the architecture, so the changed plan was reviewed before any of it was built, by a
reviewer who got only the specification, the plan and the changes. That reviewer worked cases by
hand and with short ngspice runs of single devices and lumped circuits. Its findings are rows V1 to
V12.

Fixes F2, F4, F5 and F6 are built and in the design: both lead elements with their polarity
gates, the bounded pump, the ramp capture of the held samples and the bootstrapped input switch,
with the array drawn, extracted and signed off on its own. Fix F3, the steered chain element, was
built and then taken out again, because a capture failure of the whole channel was blamed on its
slow leading edge. The failure was the drawn array's read bus (row F10), and the steered element
waits for a check of the boost window at ss_m40 before it comes back. The built fixes were once
withdrawn together, and they came back after a capture at tt on each step of the history found the
cause.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Each leaf sheet was written by a grid writer that drew no wire and hung a label on every pin,
       so a designer could not see a cell, a bus or the order of the switches.
     - blocks review of the circuit
     - The leaves are drawn in xschem with symbols for the cell and the gates, and each drawing is
       found equal to the sheet it replaced by netgen and a comparison of every device parameter.
       All four leaves are drawn, and the grid writer has left the repository.
     - ``make schematic-compare`` (by hand); the note on the redrawn schematics
   * - F2
     - Element 1 is driven by a gate's 47 ps edge and the others by 490 ps write-line edges. At ff_105
       element 1 takes 0.674 ns and the other 15 take 1.020 ns, so f_s reads 0.98035 GS/s.
     - blocks fs_locked (0.04% left)
     - A lead element, loaded like a write line, ahead of element 1 and the same element in the A_ref
       path, with the inversion matched between the two paths.
     - ``capture`` at every corner
   * - F3
     - The starving devices sit in triode until their element fires, so each burst pulls vbp down by
       11 mV and bows the intervals by 30.8 ps rms at tt without mismatch.
     - degrades sampling_skew, spends 0.4% of fs_locked
     - Keep the starving device's drain from swinging (a cascode, or a steered current), then size the
       element's devices from a split of the random skew. The steered element gave 2.7 to 4.4 ps, but
       it is not in the design at present, so the stretch row skew_systematic is missed.
     - ``skew`` without mismatch at every corner and with 10 samples at tt
   * - F4
     - A lone pump pulse moves vctrl by 4.0 mV (tt) to 6.4 mV (ff_105) with the share switch open, and
       the restore dips vctrl by 9.9 mV during the next burst; after the dropped pair f_s moves 0.5%.
     - degrades fs_locked
     - Bound each pump pulse, steer idle pump current into a node held by a follower of vctrl, and make
       C_s several times C_p.
     - ``capture`` (pairs after the dropped A_ref and after the gap)
   * - F5
     - When a write switch opens its cell stops loading the top bus, so the held samples run slower
       than the write lines that the servo and the f_s row measure.
     - degrades fs_locked as seen by the user
     - Measure the held-sample rate against the write-line rate in one run.
     - ``transfer`` (a ramp capture, held_rate_ratio)
   * - F6
     - R_in of M_in changes by 64 ohm over the input range at ss_m40, so cell 1's lag moves by 60 to 70 ps
       with the input level.
     - degrades sndr, and the fixed sampling instant that the design relies on
     - A bootstrapped input switch.
     - ``bandwidth`` prints the group delay of cells 1 and 16 at each level
   * - F7
     - amp_loop gave 42.4 dB of DC gain at fs_105, which predicts a read gain of 0.975, while the
       transfer bench gave 0.9949.
     - minor
     - The 42.4 dB is the follower's loop gain in write mode, set by the first stage's common-mode
       response. amp_loop now prints the read-mode gain at 0.65 V and 1.28 V out (52 dB at fs_105),
       which agrees with the transfer bench. The read-mode return ratio reads high because vb reaches
       the floating read bus through the input pair, so the read-mode phase margin needs a
       loop-breaking method.
     - ``amp_loop``; the note on the amplifier's gain figures
   * - F8
     - The f_s row had 0.04% left at ff_105 and the phase margin 4.9 degrees.
     - margins
     - Design targets: f_s of write lines and held samples within 1% at every locked corner, phase
       margin of 65 degrees, bandwidth of 600 MHz extracted at ss_m40, settling within 50 ns, power
       under 1.2 mW at tt.
     - the README lists every target missed
   * - F9
     - The benches took 200 minutes of single-thread time, and a 2-core CI machine refuses a run past
       120 minutes.
     - blocks landing on a 2-core machine
     - The fixed-bias search check and the smaller-cell demonstration leave the CI benches and become
       ``make lock-search`` and ``make small-cap``. Not enough: the sign-off run of commit 306488a
       printed 567 minutes, with eight runs at a time on a machine that ran each far slower than
       before (the note on CI time). The lock, capture, pedestal and transfer benches then took a
       10 ns maximum step, the lock bench device bypass, and the skew and readout benches the tight
       tolerances with steps timed by truncation error: the sign-off run of commit b273627 printed
       425 minutes. Open.
     - the per-bench times that CI prints
   * - F10
     - The drawn array ran the read bus between the switches and the capacitors, so every
       bottom-plate strap crossed it, 0.72 fF per cell. In a read the 15 unselected bottom plates
       follow the output, and the coupling took charge from the virtual ground. The channel read a
       50 MHz sine 16% small at every corner on the extracted array and within 1% on the schematic.
     - blocks function (fitted amplitude off by more than 10%)
     - The read bus runs below the switches (0.195 fF per cell, amplitude -5.7% at tt). The rest was
       inside the read switch, so the read switch is a T whose middle node sits on V_C while the cell
       is idle (rows R1 to R8): amplitude -2.3% at tt, phase margin 64.9 to 78.4 deg (commit 02bc043).
     - ``capture`` on the extracted array; the note on the read bus coupling
   * - F11
     - At the crossing ff, 1.62 V, 105 C the trim search ends at code 0 with the chain at 1.173 GS/s,
       and the error is longer than the pump's pulse bound. A pair whose first pulse timed out is
       never shared, so vctrl does not move and the channel never locks.
     - blocks fs_locked at that crossing
     - The pulse bound spans 1.95 ns (ff_105_1v62) to 4.64 ns (ss_m40_1v98), so no bound both
       covers that residual and stays under the lock bench's 6 ns early A_ref. The trim range moves
       instead: base 3.16/1 and units 0.47/1.55, so code 0 runs at 1011 ps there and code 15 at
       949 ps at ss_m40. The crossing locks at code 0, 1.0063 GS/s worst (commit b273627).
     - ``lock`` at ff_105_1v62 of ``sweeps/crossed.toml``; the notes on the trim range and on crossed
       corners
   * - F12
     - Each bottom plate couples 0.145 fF to the next column's write line, whose fall kicks it after
       its own sample. The dummy column's line is tied off, so cell 16 read 5 to 7 mV away from the
       other cells, and offset_spread came out 1.66 to 1.92 mV against 1.5 mV at tt under mismatch.
     - blocks offset_spread
     - The buffered copy of write line 16 runs beside cell 16 in the dummy column, 0.132 fF to its
       plate.
     - ``pedestal``; the note on the cell 16 offset
   * - V1
     - Widening M_in brings R_in to 27 ohm but leaves cell 1's lag change near 33 ps at ss_m40,
       because M_in's own capacitance changes with level behind the 50 ohm source.
     - degrades sndr
     - The input switch is bootstrapped rather than widened (F6).
     - ``bandwidth`` group delays
   * - V2
     - A held-sample f_s measured at a fixed chain bias is not 1 GS/s at the outer corners, so a row on
       it would fail for a reason that has nothing to do with the held samples.
     - blocks the new row
     - Hold the ratio of the held-sample rate to the write-line rate of the same run (F5).
     - ``transfer``
   * - V3
     - With a lead element in each path, the A_ref path has one inverter more than the A_in path, which
       adds 14 to 38 ps to 16 T over the corners.
     - degrades fs_locked
     - Match the inversion in the two paths.
     - ``capture`` (lock_error_ps and f_s at every corner)
   * - V4
     - The two lead elements sit in opposite paths, so their mismatch moves 16 T directly, about 29 ps
       rms if they match like the counted elements.
     - degrades fs_locked
     - Size the two lead elements for matching.
     - a mismatch run of ``lock`` outside CI
   * - V5
     - Recomputed with V3, V4 and F5, the f_s budget comes to 367 ps for held samples against 300 ps.
     - degrades fs_locked
     - V3 and V4 remove most of it, and F5 is measured.
     - ``capture`` and ``transfer``
   * - V6
     - A pump pulse that ends a fixed time after its own start cancels up against dn and removes the
       detector's gain.
     - blocks fs_locked and lock_time if built so
     - Each pulse ends at the earlier of the normal reset and its own start plus about 3 ns.
     - ``capture``
   * - V7
     - The servo gain spread over the corners (0.23 to 0.95) cannot fit the 0.2 to 0.8 window by the
       pump current alone.
     - minor, the loop is stable below 2
     - The window is 0.2 to 1.0.
     - ``capture`` prints servo_gain
   * - V8
     - A dump node held by a fixed diode stack gives a detector offset that moves with vctrl, 31 to
       110 ps in 16 T.
     - degrades fs_locked
     - The dump node follows vctrl.
     - ``capture``
   * - V9
     - ss at 1.62 V and 105 C is the weakest corner of M_in (R_in 155 ohm) and was in no corner list.
     - minor
     - The corner is added to the crossed corners.
     - ``make crossed``: 601 MHz there on the schematic
   * - V10
     - The gain figures of F7 imply a read feedback factor of 0.30, not 0.4, and both gains are under
       the 66 dB budget.
     - minor
     - F7 settles the figures. The read feedback factor is near 0.45 at 1 kHz at fs_105.
     - ``amp_loop``
   * - V11
     - The power budget undercounts an always-on chain: 19 elements, the larger pump current and the new
       references give about 1.17 mW.
     - minor
     - The budget is kept under 1.2 mW at tt and measured.
     - ``capture`` power at tt
   * - V12
     - A steered element of about nine transistors departs from the specification's "five-transistor
       starved inverters".
     - conflict with the specification's words
     - The cascode alone is tried first, and any departure is stated in the design notes.
     - ``skew``

Review of the read switch change
--------------------------------

The T read switch changes the sampling cell, so the changed plan was reviewed before it was built,
by a reviewer who got only the specification and the plan. The reviewer ran short ngspice runs of
the cell, the T and its gate drive with a behavioural amplifier, and no extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 45 14 36

   * - No.
     - Failing case
     - Severity
     - Fix
   * - R1
     - One nfet_01v8 0.65/0.15 with its source at V_B is about 20 kOhm at ss_m40, not 4 kOhm, so two
       in series add a pole near 110 MHz to the read loop and cost it 7 to 10 degrees of margin.
     - degrades phase_margin
     - MR1 and MR2 are 1.3 um wide each, which keeps the path near the single switch.
   * - R2
     - Threshold mismatch of MR1, MR2 and MS adds charge injection that varies from cell to cell:
       0.40 mV rms from the T against 0.31 mV for the single switch.
     - no fault (offset_spread limit 1.5 mV)
     - none; the pedestal bench samples it
   * - R3
     - A low bottom plate could turn MR1 on early and pull the middle node from V_C through MS. The
       charge drawn from V_C was the same for a plate at 0.1 V and at 0.6 V at tt, ff cold and ss hot.
     - no fault
     - none
   * - R4
     - At the end of a read MS, MR2 and MR1 are on together for 24 to 45 ps, which pulls the summing
       node toward V_C if V_C and V_B differ.
     - minor
     - The order is output sampled, rd_en falls, reset closes, and V_C and V_B are tied at the host.
   * - R5
     - Leakage of a low bottom plate through MR1 into the middle node at 105 C, at most 0.3 mV over
       a readout, as for the single switch.
     - no fault
     - none
   * - R6
     - Tying the middle node to V_B would dump the coupling charge into the amplifier's reference.
     - no fault in the plan
     - The middle node goes to V_C.
   * - R7
     - With the two outer pads of the T side by side the coupling left is about 0.066 fF, a 1.9% gain
       error, not 0.016 fF.
     - minor
     - The bottom-plate and read-bus pads sit at opposite ends of the device.
   * - R8
     - rd_n swings the full supply next to the floating bottom-plate strap, about 3.8 mV per 0.1 fF.
     - minor
     - rd_n runs beside rd, away from the bottom-plate strap, in every column alike.

Review of the lock faults
-------------------------

A reading of the second cut found three ways in which the channel raises lock_done while the
sampling rate is wrong. Each has a failing case and a planned fix, listed as F11 to F13. The three
fixes change the architecture, so the changed plan was reviewed before any of it was built, by a
reviewer who got only the specification and the changed plan. The reviewer worked the logic's
sequences edge by edge and ran short single-thread ngspice runs of comparators of its own sizing
(sky130A, 50 ohm sources with 1 pF pads), not of the design. Its findings are rows L1 to L8.

Only the sequencer's part of F11 is built: a pair counts only when exactly one a_in fell before its
a_ref, with the count read in Gray code as a_ref rises (L8). The pull-in, the window flag and the
new first stages are not built, and each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 14 26 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F11
     - A pump pulse ends at its bound (1.95 to 4.64 ns), and a pair whose first pulse timed out is
       never shared, so a search that ends beyond the bound leaves vctrl where it is. At ff, 1.62 V,
       105 C on commit 306488a the chain ran at 1.173 GS/s and never locked, and moving the trim
       range only hid it. A stray A_in inside a search pair clears the detector and relaunches the
       chain, so ref comes first and the bit is decided wrongly, which leaves about 6 ns of error.
     - blocks fs_locked
     - Search decisions and the lock count take only pairs with exactly one A_in before their
       A_ref (built). Before lock_done, a pair whose pulse reached its bound still moves vctrl by a
       bounded step in the right direction (not built; see L5 to L7).
     - ``logic`` (stray A_in in a search pair, A_ref missing, A_in inside A_ref); the pull-in bench
       is not written yet
   * - F12
     - lock_done is a count: it rises 21 pairs after enable whatever the detector says.
     - blocks fs_locked in use
     - lock_done after a run of valid servo pairs in which no pulse reached its bound and each was
       shorter than a window of about 250 ps, flagged by the detector (not built; see L3 and L4).
     - none yet
   * - F13
     - a_in's timing edge falls through a transmission gate into a NAND and a_ref's rises through
       an inverter of another threshold, so 16 T follows the host's edge time, -156.4 ps from 0.1
       ns to 2 ns edges at tt.
     - degrades fs_locked; blocks it with 5 ns host edges
     - First stages whose timing does not follow the edge time (not built; the plan's comparators
       fail, see L1 and L2).
     - ``edge_time`` at tt on the present design (note on the delay chain edge time)
   * - L1
     - The planned comparators against half the supply do not behave alike. At ss_m40, 1.62 V the
       a_in comparator is left with its tail current in the device at vmid after its timing edge
       and starves, 1.14 ns against 0.51 ns for a_ref in the reviewer's 20 uA sizing, so 16 T comes
       out about 0.6 ns short.
     - blocks fs_locked (ss_m40)
     - Time both pins on the same direction of edge through identical first stages, for example an
       A_ref that idles high and falls 16 ns after the fall of A_in, which changes the host's
       protocol; or, keeping a rising A_ref, an LVT pair with tail headroom at 0.81 V and a row for
       the static difference.
     - ``edge_time`` at every corner, with the difference of the two path delays printed
   * - L2
     - The planned comparators leave -76 ps at tt, +55 ps at ss_m40 and -116 ps at sf_m40 between
       0.1 ns and 2 ns edges, against 32 ps. A host whose logic swings to 1.98 V into a channel at
       1.62 V puts the 0.81 V threshold at 41% of the swing, about -346 ps at 2 ns edges.
     - fails the plan's own 32 ps row; blocks fs_locked if the host's logic rail is not vdd
     - As L1; the pin table states host logic levels of 0 to vdd.
     - ``edge_time`` at every corner and with the host rail at 1.98 V into 1.62 V
   * - L3
     - The f_s budget books 50 ps for the detector's static offset, but the detector's own runs give
       207 ps in 16 T at ss_m40, so the budget sums to 344 ps against 300 ps.
     - blocks fs_locked by the budget (the capture bench meets the row with 0.9% to spare)
     - Find and cut the static offset to the budgeted 50 ps, then set the window.
     - ``capture`` fs_ghz at ss_m40; ``pd_lone`` static_ps at every corner
   * - L4
     - The lock estimate assumed the loop settles to zero error, but it settles to the static offset
       of 207 ps. With a 250 ps window at ss_m40 and a servo gain of 0.2 the flag rises only after 16
       pairs, lock_done on pair 24, and at 215 ps on pair 32 (1.60 us).
     - blocks lock_time (ss_m40) with the window 12% low
     - Cut the offset first (L3); set the window's floor at the offset plus dither plus 50 ps.
     - ``capture`` at ss_m40 printing the pair of lock_done and the settled error
   * - L5
     - After lock an A_ref early by less than the bound (1.95 ns or more) is not a late pair and is
       shared at full gain. At ff_105 an A_ref 1.5 ns early moves 16 T by 0.8 to 1.07 ns, 5% to 7%
       of f_s for the next capture.
     - blocks fs_locked for an early A_ref between 0.25 and 1.95 ns
     - After lock, share only pairs inside about twice the window, at a quarter of the gain.
     - ``capture`` with A_ref 0.3, 1.0 and 1.9 ns early before the capture pair
   * - L6
     - With the pull-in built, a stray A_in in a servo pair before lock makes a late pair that is now
       shared, and kicks vctrl 0.75 to 0.9 ns the wrong way at ss_m40.
     - design-target miss (lock time)
     - Hold the pump capacitor's charge until the sequencer has marked the pair valid, then share.
     - ``capture`` with a stray A_in in a servo pair at ss_m40
   * - L7
     - The pull-in bench as planned starts 6 ns off with the trim held, beyond the servo's span
       (1.5 trim steps either side, 1.44 to 2.4 ns in 16 T), so it fails even with the pull-in built.
     - design-target miss (the bench cannot pass)
     - State the span that the servo needs at every corner (the largest search residual plus the
       offsets) and start the pull-in bench from the ends of that span.
     - a chain bench printing the servo span at the code of the largest trim step, then the
       pull-in bench
   * - L8
     - The a_in count was sampled as a_ref falls. A pair whose A_in is missing and whose stray A_in
       falls while A_ref is high then reads as valid, and a search bit is decided on a pair with ref
       far ahead of the tap.
     - design-target miss
     - Read the count as A_ref rises, in Gray code so that an A_in falling at that instant reads as
       one count or the other (built).
     - ``logic`` (A_in inside A_ref: fails on commit 95ea89e, passes after the change)

The reviewer found sound: a missing A_ref never shares and costs two pairs; a stray A_in in a
search pair is dropped; the first pair after enable; the count wrapping after eight missing A_refs,
because every A_in clears the detector; the bounded step of a late pair, with no overshoot for a
servo gain under 0.8; read mode, where wr_en keeps tap and ref from the detector; a window delay made
by a replica element on vbp, which follows T through the search and pull-in; and the comparators'
power (about 90 uW).
