* sampling-instant skew of the chain under mismatch

* supplies
Vdd vdd 0 {vdd}
Vhost vhost 0 {vdd}
Vref ref_src 0 0.6
Rvb ref_src vb 10
Rvc ref_src vc 10
Ibias 0 ibias 10u
Vin vin_src 0 0.9
Rin vin_src vin 50

* vctrl held at vb, trim code 4, the code the lock bench finds at tt
Rctrl vb vctrl 1k
Von on_src 0 {vdd}
Voff off_src 0 0
xbuf_t0 off_src 0 0 vhost vhost trim0 sky130_fd_sc_hd__buf_2
xbuf_t1 off_src 0 0 vhost vhost trim1 sky130_fd_sc_hd__buf_2
xbuf_t2 on_src 0 0 vhost vhost trim2 sky130_fd_sc_hd__buf_2
xbuf_t3 off_src 0 0 vhost vhost trim3 sky130_fd_sc_hd__buf_2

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
.option klu reltol=1e-4 trtol=1

.control
save v(vdd) v(wr1) v(wr2) v(wr3) v(wr4) v(wr5) v(wr6) v(wr7) v(wr8) v(wr9) v(wr10) v(wr11) v(wr12) v(wr13) v(wr14) v(wr15) v(wr16)
* Edges are timed by the truncation error control with a tight reltol and trtol, which left
* skew_rms_ps within 0.5 ps of a run with a 2 ps maximum step at tt on commit 3dd57bb.
tran 10p 100n 0 1n
meas tran t1 when v(wr1)=0.5*vdd fall=2
meas tran t2 when v(wr2)=0.5*vdd fall=2
meas tran t3 when v(wr3)=0.5*vdd fall=2
meas tran t4 when v(wr4)=0.5*vdd fall=2
meas tran t5 when v(wr5)=0.5*vdd fall=2
meas tran t6 when v(wr6)=0.5*vdd fall=2
meas tran t7 when v(wr7)=0.5*vdd fall=2
meas tran t8 when v(wr8)=0.5*vdd fall=2
meas tran t9 when v(wr9)=0.5*vdd fall=2
meas tran t10 when v(wr10)=0.5*vdd fall=2
meas tran t11 when v(wr11)=0.5*vdd fall=2
meas tran t12 when v(wr12)=0.5*vdd fall=2
meas tran t13 when v(wr13)=0.5*vdd fall=2
meas tran t14 when v(wr14)=0.5*vdd fall=2
meas tran t15 when v(wr15)=0.5*vdd fall=2
meas tran t16 when v(wr16)=0.5*vdd fall=2

* every edge must come from the second pair, in order
let instants = vector(16)
let instants[0] = t1
let instants[1] = t2
let instants[2] = t3
let instants[3] = t4
let instants[4] = t5
let instants[5] = t6
let instants[6] = t7
let instants[7] = t8
let instants[8] = t9
let instants[9] = t10
let instants[10] = t11
let instants[11] = t12
let instants[12] = t13
let instants[13] = t14
let instants[14] = t15
let instants[15] = t16
if (vecmin(instants) < 60n) | (vecmin(instants[1,15] - instants[0,14]) < 0)
  echo "skew: a write line edge was not found in the second pair"
  quit 1
end

* fit a line through the 16 instants
let index = vector(16)
let centred = index - mean(index)
let slope = mean(centred * (instants - mean(instants))) / mean(centred * centred)
let residual = instants - mean(instants) - slope * centred
let skew_rms_ps = sqrt(mean(residual * residual)) * 1e12
let period_ps = slope * 1e12
echo "period_ps = $&period_ps"
echo "skew_rms_ps = $&skew_rms_ps"
.endc
