* bias line settling after a trim step

* supplies
Vdd vdd 0 {vdd}
Vchain vddc 0 {vdd}
Vhost vhost 0 {vdd}
Vref ref_src 0 0.6
Rvb ref_src vb 10
Rvc ref_src vc 10
Ibias 0 ibias 10u
Vin vin_src 0 0.9
Rin vin_src vin 50

* vctrl held at vb
Rctrl vb vctrl 1k

* pairs every 50 ns from 10 ns
* The code steps from 0111 to 1000 at 84 ns, as the search does on the falling edge of a_ref,
* and back at 284 ns. Pairs 3 and 7 come 30 ns after a step, pairs 6 and 10 long after it.
Vain ain_src 0 pulse(0 {vdd} 10n 100p 100p 3.9n 50n 10)
Varef aref_src 0 pulse(0 {vdd} 30n 100p 100p 3.9n 50n 10)
Vwr wr_src 0 {vdd}
Vlow low_src 0 pwl(0 {vdd} 84n {vdd} 84.1n 0 284n 0 284.1n {vdd})
Vhigh high_src 0 pwl(0 0 84n 0 84.1n {vdd} 284n {vdd} 284.1n 0)
xbuf_ain ain_src 0 0 vhost vhost a_in sky130_fd_sc_hd__buf_2
xbuf_aref aref_src 0 0 vhost vhost a_ref sky130_fd_sc_hd__buf_2
xbuf_wr wr_src 0 0 vhost vhost wr_en sky130_fd_sc_hd__buf_2
xbuf_t0 low_src 0 0 vhost vhost trim0 sky130_fd_sc_hd__buf_2
xbuf_t1 low_src 0 0 vhost vhost trim1 sky130_fd_sc_hd__buf_2
xbuf_t2 low_src 0 0 vhost vhost trim2 sky130_fd_sc_hd__buf_2
xbuf_t3 high_src 0 0 vhost vhost trim3 sky130_fd_sc_hd__buf_2

* chain with its real loads
xchain a_in a_ref wr_en vctrl trim0 trim1 trim2 trim3 nbias vc wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 tap ref vddc 0 delay_chain
xarray vin vc out rbus wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rd_en 0 vdd 0 sampling_array
xamp vb rbus out 0 0 rd_en ptr_clk ibias nbias vdd 0 readout_amp
Cout out 0 2p
xpd a_in tap ref 0 vdd vb nbias early pd_vctrl vdd 0 phase_detector

* KLU solves the chain several times faster than the default solver
.option klu

.control
save v(wr1) v(wr16) v(vdd)
tran 10p 500n
meas tran a1 when v(wr1)=0.5*vdd fall=3
meas tran a16 when v(wr16)=0.5*vdd fall=3
meas tran b1 when v(wr1)=0.5*vdd fall=6
meas tran b16 when v(wr16)=0.5*vdd fall=6
meas tran c1 when v(wr1)=0.5*vdd fall=7
meas tran c16 when v(wr16)=0.5*vdd fall=7
meas tran d1 when v(wr1)=0.5*vdd fall=10
meas tran d16 when v(wr16)=0.5*vdd fall=10
* every edge must come from its own pair
if (a1 < 110n) | (b1 < 260n) | (c1 < 310n) | (d1 < 460n) | (a16 < a1) | (b16 < b1) | (c16 < c1) | (d16 < d1)
  echo "chain_settle: an edge was not found in its pair"
  quit 1
end
let up_pct = abs((a16 - a1) / (b16 - b1) - 1) * 100
let down_pct = abs((c16 - c1) / (d16 - d1) - 1) * 100
if up_pct > down_pct
  let settle_error_pct = up_pct
else
  let settle_error_pct = down_pct
end
echo "settle_up_pct = $&up_pct"
echo "settle_down_pct = $&down_pct"
echo "settle_error_pct = $&settle_error_pct"
.endc
