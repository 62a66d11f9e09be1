* delay chain input paths against the host's edge time

* supplies
Vdd vdd 0 {vdd}
Vref ref_src 0 0.6
Rvb ref_src vb 10
Rvc ref_src vc 10
Ibias 0 ibias 10u
Vin vin_src 0 0.9
Rin vin_src vin 50

* vctrl held at vb, trim code 8, the first code of the search
Rctrl vb vctrl 1k
Rtrim0 0 trim0 500
Rtrim1 0 trim1 500
Rtrim2 0 trim2 500
Rtrim3 vdd trim3 500
Rwr_en vdd wr_en 500

* two pairs from a 50 ohm host, the second measured
* Both host edges take the time edge, and the 50% point of a_ref's rise comes 16 ns after that
* of a_in's fall.
.param edge=0.1n
Vain ain_src 0 pulse(0 {vdd} 10n {edge} {edge} 3.9n 50n 2)
Varef aref_src 0 pulse(0 {vdd} {29.9n+edge} {edge} {edge} 3.9n 50n 2)
Rain ain_src a_in 50
Raref aref_src a_ref 50

* chain with its real loads
xchain a_in a_ref wr_en vctrl trim0 trim1 trim2 trim3 nbias vc wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 tap ref vdd 0 delay_chain
xarray vin vc out rbus wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rd_en 0 vdd 0 sampling_array
xamp vb rbus out 0 0 rd_en ptr_clk ibias nbias vdd 0 readout_amp
Cout out 0 2p
xpd a_in tap ref 0 vdd vb nbias early pd_vctrl vdd 0 phase_detector

* solve with KLU, steps from truncation error
.option klu reltol=1e-4 trtol=1

.control
save v(a_in) v(a_ref) v(xchain.wr0) v(wr16) v(xpd.tap_n) v(xpd.ref_n)
let offsets = vector(3)
let k = 0
foreach edge_value 0.1n 1n 2n
  alterparam edge = $edge_value
  reset
  tran 10p 100n 0 50p
  meas tran t_in when v(a_in)=0.5*vdd fall=2
  meas tran t_aref when v(a_ref)=0.5*vdd rise=2
  meas tran t0 when v(xchain.wr0)=0.5*vdd fall=2
  meas tran t16 when v(wr16)=0.5*vdd fall=2
  meas tran t_tap_n when v(xpd.tap_n)=0.5*vdd rise=2
  meas tran t_ref_n when v(xpd.ref_n)=0.5*vdd rise=2

  * every edge must come from the second pair, in order
  if (t_in < 60n) | (t0 < t_in) | (t16 < t0) | (t_ref_n < t_aref) | (t_tap_n < t16)
    echo "edge_time: an edge was not found in the second pair"
    quit 1
  end

  * offset that the servo adds to 16 T, taken as in lead_paths.sp
  let offsets[k] = ((t_ref_n - t_aref) - (t_tap_n - t_in) + (t16 - t0)) * 1e12
  let k = k + 1
end
let offset_fast_ps = offsets[0]
let offset_1ns_ps = offsets[1]
let offset_2ns_ps = offsets[2]
let shift_ps = offsets[2] - offsets[0]
echo "offset_fast_ps = $&offset_fast_ps"
echo "offset_1ns_ps = $&offset_1ns_ps"
echo "offset_2ns_ps = $&offset_2ns_ps"
echo "shift_ps = $&shift_ps"
.endc
.end
