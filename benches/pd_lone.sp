* phase detector with lone and early edges

* supplies and bias
Vdd vdd 0 {vdd}
Vhost vhost 0 {vdd}
Vref ref_src 0 0.6
Rvb ref_src vb 10
Ibias 0 ibias 10u
Rbus rbus vb 1k
xamp vb rbus out 0 0 rd_en ptr_clk ibias nbias vdd 0 readout_amp
Cout out 0 2p

* pairs every 50 ns from 10 ns
* Pair 0 and 1 are on time, pair 2 has no ref, pair 3 has ref 1 ns early, pair 4 has tap 1 ns
* early, pair 5 has ref 6 ns early, so its pulse runs alone into the bound, and pairs 6 and 7
* are on time. tap and ref fall through 20 kOhm into 15 fF, about as fast as an element's output.
Vain ain_src 0 pulse(0 {vdd} 10n 100p 100p 3.9n 50n 9)
Vtap tap_src 0 pwl(0 0 10.5n 0 10.6n {vdd} 30n {vdd} 30.4n 0 60.5n 0 60.6n {vdd} 80n {vdd} 80.4n 0 110.5n 0 110.6n {vdd} 130n {vdd} 130.4n 0 160.5n 0 160.6n {vdd} 180n {vdd} 180.4n 0 210.5n 0 210.6n {vdd} 229n {vdd} 229.4n 0 260.5n 0 260.6n {vdd} 286n {vdd} 286.4n 0 310.5n 0 310.6n {vdd} 330n {vdd} 330.4n 0 360.5n 0 360.6n {vdd} 380n {vdd} 380.4n 0)
Vref_in refin_src 0 pwl(0 {vdd} 30n {vdd} 30.4n 0 34n 0 34.1n {vdd} 80n {vdd} 80.4n 0 84n 0 84.1n {vdd} 179n {vdd} 179.4n 0 183n 0 183.1n {vdd} 230n {vdd} 230.4n 0 234n 0 234.1n {vdd} 280n {vdd} 280.4n 0 284n 0 284.1n {vdd} 330n {vdd} 330.4n 0 334n 0 334.1n {vdd} 380n {vdd} 380.4n 0 384n 0 384.1n {vdd})
xbuf_ain ain_src 0 0 vhost vhost a_in sky130_fd_sc_hd__buf_2
Rtap tap_src tap 20k
Ctap tap 0 15f
Rref refin_src ref 20k
Cref ref 0 15f

* pump running, vctrl released
Vcp cp_src 0 {vdd}
Vhold hold_src 0 0
xbuf_cp cp_src 0 0 vhost vhost cp_en sky130_fd_sc_hd__buf_2
xbuf_hold hold_src 0 0 vhost vhost hold sky130_fd_sc_hd__buf_2
xpd a_in tap ref cp_en hold vb nbias early vctrl vdd 0 phase_detector
.ic v(vctrl)=0.6 v(xpd.cp)=0.6

* KLU solves the detector several times faster than the default solver
.option klu

.control
save v(vctrl) v(vdd) v(xpd.tap_q) v(xpd.tap_expired) v(xpd.ref_q) v(xpd.ref_expired)
tran 10p 420n

* vctrl just before each a_in
meas tran v0 find v(vctrl) at=8n
meas tran v1 find v(vctrl) at=58n
meas tran v2 find v(vctrl) at=108n
meas tran v3 find v(vctrl) at=158n
meas tran v4 find v(vctrl) at=208n
meas tran v5 find v(vctrl) at=258n
meas tran v6 find v(vctrl) at=308n
meas tran v7 find v(vctrl) at=358n
meas tran v8 find v(vctrl) at=408n
meas tran low_after_drop min v(vctrl) from=160n to=178n
meas tran low_after_early min v(vctrl) from=310n to=328n

* bound of a lone pulse: from its latch setting to its time-out (each latch times out in every
* pair, as it stays set until the next a_in), tap in the pair without ref
* and ref in the pair with ref 6 ns early
let half = v(vdd)[0] / 2
meas tran bound_tap trig v(xpd.tap_q) val=$&half rise=3 targ v(xpd.tap_expired) val=$&half rise=3
meas tran bound_ref trig v(xpd.ref_q) val=$&half rise=5 targ v(xpd.ref_expired) val=$&half rise=5

* change of vctrl over each pair
let on_time_mv = (v2 - v1) * 1000
let lone_tap_mv = (v3 - v2) * 1000
let ref_early_mv = (v4 - v3) * 1000
let tap_early_mv = (v5 - v4) * 1000
let lone_ref_mv = (v6 - v5) * 1000
let restored_mv = (v7 - v6) * 1000 - (v8 - v7) * 1000
let restore_dip_mv = (low_after_drop - v3) * 1000
let gain_mv_per_ns = (ref_early_mv - tap_early_mv) / 2
let static_ps = on_time_mv / gain_mv_per_ns * 1000
let pump_mismatch_pct = (ref_early_mv + tap_early_mv - 2 * on_time_mv) / (ref_early_mv - tap_early_mv) * 200
echo "on_time_mv = $&on_time_mv"
echo "lone_tap_mv = $&lone_tap_mv"
echo "lone_ref_mv = $&lone_ref_mv"
echo "restored_mv = $&restored_mv"
echo "restore_dip_mv = $&restore_dip_mv"
echo "gain_mv_per_ns = $&gain_mv_per_ns"
echo "static_ps = $&static_ps"
let bound_tap_ns = bound_tap * 1e9
let bound_ref_ns = bound_ref * 1e9
echo "bound_tap_ns = $&bound_tap_ns"
echo "bound_ref_ns = $&bound_ref_ns"
echo "pump_mismatch_pct = $&pump_mismatch_pct"
.endc
