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
     - ``lock`` drops one A_ref after lock_done; ``capture`` sends an A_in during the fifth read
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
     - ``lock`` stops the pairs for 4 us after lock_done and includes the first pair after the gap in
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
     - ``lock`` with a 4 us gap at every corner
   * - C3
     - The f_s budget still booked 20 ps of droop for 2 us while the gap rule allowed more.
     - degrades fs_locked
     - The budget books 40 ps of droop for a 4 us gap, 220 ps in total against 300 ps.
     - ``lock`` prints f_s before and after the gap
   * - C4
     - With the sine written at 0.6 rad at cell 1, a readout that is both reversed and inverted lands
       0.28 rad from the written phase and passes.
     - degrades function, function_typical
     - The sine is written at pi/2 at cell 1, referred to the measured fall of write line 1. The worst
       errors are then 0.09 rad for a correct readout and 0.85 rad or more for any wrong one.
     - pytest cases of the capture measurement, each at a lag of 0, 0.3 and 1 ns
