* servo channel for the lock benches

.include $ROOT/design/sequencer.spice

* Edges are timed from truncation error, not from a fixed step, so the idle gap stays cheap.
* trtol=1 and reltol=1e-4 keep the write-line edges within about 1 ps of a 10 ps step.
* KLU solves the chain several times faster than the default solver.
* bypass skips a device whose voltages moved less than the tolerances. At tt on commit 3dd57bb
* it moved fs_ghz by 0.0001 GS/s and lock_error_ps by 0.4 ps against the same deck without it,
* and ran about a fifth faster. The cell benches leave it off: there it moved a read value by 0.3 mV.
.option klu trtol=1 reltol=1e-4 bypass=1

* supplies, chain and detector on their own
Vdd vdd 0 {vdd}
Vchain vddc 0 {vdd}
Vpd vddp 0 {vdd}
Vhost vhost 0 {vdd}
Vref ref_src 0 0.6
Rvb ref_src vb 10
Rvc ref_src vc 10
Ibias 0 ibias 10u
Vin vin_src 0 0.9
Rin vin_src vin 50

* host logic through kit buffers
* Pairs every 50 ns from 60 ns, a_ref 16 ns after the trailing edge of a_in.
* Pair 24 has no a_ref and pair 25 follows it. The a_ref of pair 26 comes 6 ns early, so its pulse
* runs alone into the detector's bound, and pair 27 follows it. One more pair comes 4 us after
* pair 27, the longest gap that the host may leave before a capture.
Venable enable_src 0 pwl(0 0 40n 0 40.1n {vdd})
Vain_pairs ain_src ain_gap pulse(0 {vdd} 60n 100p 100p 3.9n 50n 28)
Vain_gap ain_gap 0 pulse(0 {vdd} 5360n 100p 100p 3.9n 1u 1)
Varef_pairs aref_src aref_next pulse(0 {vdd} 80n 100p 100p 3.9n 50n 24)
Varef_next aref_next aref_early pulse(0 {vdd} 1330n 100p 100p 3.9n 1u 1)
Varef_early aref_early aref_last pulse(0 {vdd} 1374n 100p 100p 3.9n 1u 1)
Varef_last aref_last aref_gap pulse(0 {vdd} 1430n 100p 100p 3.9n 1u 1)
Varef_gap aref_gap 0 pulse(0 {vdd} 5380n 100p 100p 3.9n 1u 1)
Vrd rd_src 0 0
xbuf_enable enable_src 0 0 vhost vhost enable sky130_fd_sc_hd__buf_2
xbuf_ain ain_src 0 0 vhost vhost a_in sky130_fd_sc_hd__buf_2
xbuf_aref aref_src 0 0 vhost vhost a_ref sky130_fd_sc_hd__buf_2
xbuf_rd rd_src 0 0 vhost vhost rd_clk sky130_fd_sc_hd__buf_2

* servo under test, the array and amplifier as load and bias
xchain a_in a_ref wr_en vctrl trim0 trim1 trim2 trim3 nbias vc wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 tap ref vddc 0 delay_chain
xpd a_in tap ref cp_en hold vb nbias early vctrl vddp 0 phase_detector
xseq enable a_in a_ref ptr_clk early trim0 trim1 trim2 trim3 cp_en hold wr_en read_mode ptr1 ptr2 ptr3 ptr4 ptr5 ptr6 ptr7 ptr8 ptr9 ptr10 ptr11 ptr12 ptr13 ptr14 ptr15 ptr16 lock_done vdd 0 sequencer_io
xarray vin vc out rbus wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 ptr1 ptr2 ptr3 ptr4 ptr5 ptr6 ptr7 ptr8 ptr9 ptr10 ptr11 ptr12 ptr13 ptr14 ptr15 ptr16 rd_en read_mode vdd 0 sampling_array
xamp vb rbus out rd_clk read_mode rd_en ptr_clk ibias nbias vdd 0 readout_amp
Cout out 0 2p
