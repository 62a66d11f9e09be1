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
     - ``capture`` prints nonoverlap_ns and read_pulses; the planted fault ``no_miller`` is aimed at
       the amplifier, see below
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
