* whole-channel lock from enable and capture of a 50 MHz sine at 1 GS/s

.include $ROOT/design/holdbank.spice

* supplies and references
* The host's drivers have a supply of their own, so power counts the channel alone.
Vdd vdd 0 {vdd}
Vhost vhost 0 {vdd}
Vref ref_src 0 0.6
Rvb ref_src vb 10
Rvc ref_src vc 10
Ibias 0 ibias 10u

* input sine from a 50 ohm source
* The phase puts pi/2 at cell 1 of the capture pair.
.param sine_f=50e6 sine_a=0.28 sine_phase=-0.15709
.csparam sine_f={sine_f}
.csparam sine_a={sine_a}
.csparam sine_phase={sine_phase}
Vsine sine_src 0 sin(0.9 {sine_a} {sine_f} 0 0 {sine_phase*180/3.14159265})
Rsine sine_src vin 50

* enable from the host, a static level through its source resistance
Venable enable_src 0 pwl(0 0 40n 0 40.1n {vdd})
Renable enable_src enable 500

* pairs from the host through kit buffers
* Pairs 1 to 30 run every 50 ns from 60 ns, so the search and the servo have had pair 30 by 1.5 us.
* Pair 31 has no a_ref and pair 32 follows it. The a_ref of pair 33 comes 6 ns early, so its pulse
* runs alone into the detector's bound, and pair 34 follows it. The capture pair comes 3.95 us
* after pair 34, the longest gap that the host may leave, and one more pair is sent during the
* fifth read, where wr_en must keep it from the chain.
Vain_pairs ain_src ain_capture pulse(0 {vdd} 60n 100p 100p 3.9n 50n 34)
Vain_capture ain_capture ain_extra pulse(0 {vdd} 5660n 100p 100p 3.9n 1u 1)
Vain_extra ain_extra 0 pulse(0 {vdd} 6300n 100p 100p 3.9n 1u 1)
Varef_pairs aref_src aref_drop pulse(0 {vdd} 80n 100p 100p 3.9n 50n 30)
Varef_drop aref_drop aref_early pulse(0 {vdd} 1630n 100p 100p 3.9n 1u 1)
Varef_early aref_early aref_last pulse(0 {vdd} 1674n 100p 100p 3.9n 1u 1)
Varef_last aref_last aref_capture pulse(0 {vdd} 1730n 100p 100p 3.9n 1u 1)
Varef_capture aref_capture aref_extra pulse(0 {vdd} 5680n 100p 100p 3.9n 1u 1)
Varef_extra aref_extra 0 pulse(0 {vdd} 6320n 100p 100p 3.9n 1u 1)
Vrd rd_src 0 pulse(0 {vdd} 5850n 100p 100p 20n 100n 17)
xbuf_ain ain_src 0 0 vhost vhost a_in sky130_fd_sc_hd__buf_2
xbuf_aref aref_src 0 0 vhost vhost a_ref sky130_fd_sc_hd__buf_2
xbuf_rd rd_src 0 0 vhost vhost rd_clk sky130_fd_sc_hd__buf_2

* channel with 2 pF on out
xdut vin vb vc ibias enable a_in a_ref rd_clk out lock_done vdd 0 holdbank
Cout out 0 2p
xlock lock_done 0 0 vhost vhost lock_seen sky130_fd_sc_hd__buf_2

* solve with KLU, several times faster on the whole channel
* A tight reltol keeps integration error well under the 0.1 mV that the cell figures resolve.
.option klu reltol=1e-4

.control
save v(out) v(rd_clk) v(xdut.x_amp.rst) v(xdut.x_array.rd1) v(xdut.x_array.rd2) v(xdut.x_array.rd3) v(xdut.x_array.rd4) v(xdut.x_array.rd5) v(xdut.x_array.rd6) v(xdut.x_array.rd7) v(xdut.x_array.rd8) v(xdut.x_array.rd9) v(xdut.x_array.rd10) v(xdut.x_array.rd11) v(xdut.x_array.rd12) v(xdut.x_array.rd13) v(xdut.x_array.rd14) v(xdut.x_array.rd15) v(xdut.x_array.rd16)
+ v(enable) v(a_ref) v(xdut.wr1) v(xdut.wr6) v(xdut.wr16) v(xdut.tap) v(xdut.ref) v(xdut.early) v(lock_done)
+ v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.vctrl) i(vdd) v(vdd)
* A 10 ns maximum step lets the quiet stretches pass in few steps; the edges stay under the
* truncation error control (see the note on integration tolerance).
tran 1n 7500n 0 10n
meas tran t_lock when v(lock_done)=0.9 rise=1
meas tran t_capture when v(xdut.wr1)=0.9 fall=1 td=5600n
meas tran t_cell1 when v(xdut.wr1)=0.9 fall=1 td=5600n
meas tran t_cell16 when v(xdut.wr16)=0.9 fall=1 td=5600n
meas tran wr_read_max_v max v(xdut.wr6) from=5855n to=7450n
echo "sine_freq = $&sine_f"
echo "sine_amp = $&sine_a"
echo "sine_phase_rad = $&sine_phase"

* power in each mode
meas tran i_calibration avg i(vdd) from=100n to=1550n
meas tran i_idle avg i(vdd) from=1800n to=5600n
meas tran i_capture avg i(vdd) from=5610n to=5690n
meas tran i_read avg i(vdd) from=5850n to=7450n
meas tran supply avg v(vdd) from=100n to=7450n
let power_calibration_mw = -i_calibration*supply*1e3
let power_capture_mw = -i_capture*supply*1e3
let power_idle_mw = -i_idle*supply*1e3
let power_read_mw = -i_read*supply*1e3
let power_mw = power_calibration_mw
if power_capture_mw > power_mw
  let power_mw = power_capture_mw
end
if power_idle_mw > power_mw
  let power_mw = power_idle_mw
end
if power_read_mw > power_mw
  let power_mw = power_read_mw
end
echo "power_calibration_mw = $&power_calibration_mw"
echo "power_capture_mw = $&power_capture_mw"
echo "power_idle_mw = $&power_idle_mw"
echo "power_read_mw = $&power_read_mw"
echo "power_mw = $&power_mw"
let write_span_ns = (t_cell16 - t_cell1)*1e9
echo "write_span_ns = $&write_span_ns"

* waveforms for the measurement script
set wr_singlescale
set wr_vecnames
wrdata readout.txt v(out) v(rd_clk) v(xdut.x_amp.rst) v(xdut.x_array.rd1) v(xdut.x_array.rd2) v(xdut.x_array.rd3) v(xdut.x_array.rd4) v(xdut.x_array.rd5) v(xdut.x_array.rd6) v(xdut.x_array.rd7) v(xdut.x_array.rd8) v(xdut.x_array.rd9) v(xdut.x_array.rd10) v(xdut.x_array.rd11) v(xdut.x_array.rd12) v(xdut.x_array.rd13) v(xdut.x_array.rd14) v(xdut.x_array.rd15) v(xdut.x_array.rd16)
let wr1 = v(xdut.wr1)
let wr16 = v(xdut.wr16)
let tap = v(xdut.tap)
let ref = v(xdut.ref)
let early = v(xdut.early)
let trim0 = v(xdut.trim0)
let trim1 = v(xdut.trim1)
let trim2 = v(xdut.trim2)
let trim3 = v(xdut.trim3)
let vctrl = v(xdut.vctrl)
wrdata lock_waves.txt v(enable) v(a_ref) wr1 wr16 tap ref early v(lock_done) trim0 trim1 trim2 trim3 vctrl
.endc
.end
