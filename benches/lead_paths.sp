* delay chain input paths and element 1

* supplies
Vdd vdd 0 {vdd}
Vhost vhost 0 {vdd}
Vref ref_src 0 0.6
Rvb ref_src vb 10
Rvc ref_src vc 10
Ibias 0 ibias 10u
Vin vin_src 0 0.9
Rin vin_src vin 50

* vctrl held at vb, trim code 8, the first code of the search
Rctrl vb vctrl 1k
Von on_src 0 {vdd}
Voff off_src 0 0
xbuf_t0 off_src 0 0 vhost vhost trim0 sky130_fd_sc_hd__buf_2
xbuf_t1 off_src 0 0 vhost vhost trim1 sky130_fd_sc_hd__buf_2
xbuf_t2 off_src 0 0 vhost vhost trim2 sky130_fd_sc_hd__buf_2
xbuf_t3 on_src 0 0 vhost vhost trim3 sky130_fd_sc_hd__buf_2

* two pairs, the second measured
Vain ain_src 0 pulse(0 {vdd} 10n 100p 100p 3.9n 50n 2)
Varef aref_src 0 pulse(0 {vdd} 30n 100p 100p 3.9n 50n 2)
xbuf_ain ain_src 0 0 vhost vhost a_in sky130_fd_sc_hd__buf_2
xbuf_aref aref_src 0 0 vhost vhost a_ref sky130_fd_sc_hd__buf_2
xbuf_wr on_src 0 0 vhost vhost wr_en sky130_fd_sc_hd__buf_2

* chain with its real loads
xchain a_in a_ref wr_en vctrl trim0 trim1 trim2 trim3 nbias vc wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 tap ref vdd 0 delay_chain
xarray vin vc out rbus wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rd_en 0 vdd 0 sampling_array
xamp vb rbus out 0 0 rd_en ptr_clk ibias nbias vdd 0 readout_amp
Cout out 0 2p
xpd a_in tap ref 0 vdd vb nbias early pd_vctrl vdd 0 phase_detector

* KLU solves the chain several times faster than the default solver
.option klu

.control
save v(vdd) v(a_in) v(a_ref) v(xchain.wr0) v(wr1) v(wr2) v(wr16) v(ref) v(xpd.tap_n) v(xpd.ref_n)
tran 10p 100n
meas tran t_in when v(a_in)=0.5*vdd fall=2
meas tran t_aref when v(a_ref)=0.5*vdd rise=2
meas tran t0 when v(xchain.wr0)=0.5*vdd fall=2
meas tran t1 when v(wr1)=0.5*vdd fall=2
meas tran t2 when v(wr2)=0.5*vdd fall=2
meas tran t16 when v(wr16)=0.5*vdd fall=2
meas tran t_ref when v(ref)=0.5*vdd fall=2
meas tran t_tap_n when v(xpd.tap_n)=0.5*vdd rise=2
meas tran t_ref_n when v(xpd.ref_n)=0.5*vdd rise=2

* every edge must come from the second pair, in order
if (t_in < 60n) | (t0 < t_in) | (t1 < t0) | (t2 < t1) | (t16 < t2) | (t_ref < t_aref) | (t_tap_n < t16) | (t_ref_n < t_ref)
  echo "lead_paths: an edge was not found in the second pair"
  quit 1
end

* lead element delays, their difference, and element 1 against element 2
let period_ps = (t16 - t1) / 15 * 1e12
let lead_in_ps = (t0 - t_in) * 1e12
let lead_ref_ps = (t_ref - t_aref) * 1e12
let path_offset_ps = lead_ref_ps - lead_in_ps
let latch_offset_ps = ((t_ref_n - t_aref) - (t_tap_n - t_in) + (t16 - t0)) * 1e12
let element1_ps = (t1 - t0) * 1e12
let element2_ps = (t2 - t1) * 1e12
let ref_to_latch_ns = (t_ref_n - t_aref) * 1e9
echo "period_ps = $&period_ps"
echo "lead_in_ps = $&lead_in_ps"
echo "lead_ref_ps = $&lead_ref_ps"
echo "path_offset_ps = $&path_offset_ps"
echo "latch_offset_ps = $&latch_offset_ps"
echo "element1_ps = $&element1_ps"
echo "element2_ps = $&element2_ps"
echo "ref_to_latch_ns = $&ref_to_latch_ns"
.endc
