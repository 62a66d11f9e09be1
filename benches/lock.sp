* delay chain lock from enable, dropped reference and idle gap

.include $ROOT/design/sequencer.spice

* Edges are timed from truncation error, not from a fixed step, so the idle gap stays cheap.
* trtol=1 and reltol=1e-4 keep the write-line edges within about 1 ps of a 10 ps step.
* KLU solves the two chains several times faster than the default solver.
.option klu trtol=1 reltol=1e-4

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
* Pair 24 has no a_ref, pair 25 follows it, and one more pair comes 4 us after pair 25, the longest
* gap that the host may leave before a capture.
Venable enable_src 0 pwl(0 0 40n 0 40.1n {vdd})
Vain_pairs ain_src ain_gap pulse(0 {vdd} 60n 100p 100p 3.9n 50n 26)
Vain_gap ain_gap 0 pulse(0 {vdd} 5260n 100p 100p 3.9n 1u 1)
Varef_pairs aref_src aref_next pulse(0 {vdd} 80n 100p 100p 3.9n 50n 24)
Varef_next aref_next aref_gap pulse(0 {vdd} 1330n 100p 100p 3.9n 1u 1)
Varef_gap aref_gap 0 pulse(0 {vdd} 5280n 100p 100p 3.9n 1u 1)
Vrd rd_src 0 0
xbuf_enable enable_src 0 0 vhost vhost enable sky130_fd_sc_hd__buf_2
xbuf_ain ain_src 0 0 vhost vhost a_in sky130_fd_sc_hd__buf_2
xbuf_aref aref_src 0 0 vhost vhost a_ref sky130_fd_sc_hd__buf_2
xbuf_rd rd_src 0 0 vhost vhost rd_clk sky130_fd_sc_hd__buf_2

* servo under test, the array and amplifier as load and bias
xchain a_in a_ref wr_en vctrl trim0 trim1 trim2 trim3 nbias wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 tap ref vddc 0 delay_chain
xpd a_in tap ref cp_en hold vb nbias early vctrl vddp 0 phase_detector
xseq enable a_ref ptr_clk early trim0 trim1 trim2 trim3 cp_en hold wr_en read_mode ptr1 ptr2 ptr3 ptr4 ptr5 ptr6 ptr7 ptr8 ptr9 ptr10 ptr11 ptr12 ptr13 ptr14 ptr15 ptr16 lock_done vdd 0 sequencer_io
xarray vin vc out rbus wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 ptr1 ptr2 ptr3 ptr4 ptr5 ptr6 ptr7 ptr8 ptr9 ptr10 ptr11 ptr12 ptr13 ptr14 ptr15 ptr16 rd_en read_mode vdd 0 sampling_array
xamp vb rbus out rd_clk read_mode rd_en ptr_clk ibias nbias vdd 0 readout_amp
Cout out 0 2p

* fixed-bias reference, vctrl at vb and every code held for two pairs
* Bit j of the code toggles every 2^j x 100 ns, between the two pairs of one code.
* The write lines see the array's own write-switch gate and wire, and the tap sees one phase
* detector input, so the reference chain is timed as the servo's chain is.
Vfain fain_src 0 pulse(0 {vdd} 60n 100p 100p 3.9n 50n 32)
Vfaref faref_src 0 pulse(0 {vdd} 80n 100p 100p 3.9n 50n 32)
Vft0 ft0_src 0 pulse(0 {vdd} 140n 100p 100p 99.9n 200n)
Vft1 ft1_src 0 pulse(0 {vdd} 240n 100p 100p 199.9n 400n)
Vft2 ft2_src 0 pulse(0 {vdd} 440n 100p 100p 399.9n 800n)
Vft3 ft3_src 0 pulse(0 {vdd} 840n 100p 100p 799.9n 1600n)
Vfon fon_src 0 {vdd}
xbuf_fain fain_src 0 0 vhost vhost fa_in sky130_fd_sc_hd__buf_2
xbuf_faref faref_src 0 0 vhost vhost fa_ref sky130_fd_sc_hd__buf_2
xbuf_fwr fon_src 0 0 vhost vhost fwr_en sky130_fd_sc_hd__buf_2
xbuf_ft0 ft0_src 0 0 vhost vhost ftrim0 sky130_fd_sc_hd__buf_2
xbuf_ft1 ft1_src 0 0 vhost vhost ftrim1 sky130_fd_sc_hd__buf_2
xbuf_ft2 ft2_src 0 0 vhost vhost ftrim2 sky130_fd_sc_hd__buf_2
xbuf_ft3 ft3_src 0 0 vhost vhost ftrim3 sky130_fd_sc_hd__buf_2
xfchain fa_in fa_ref fwr_en vb ftrim0 ftrim1 ftrim2 ftrim3 nbias fwr1 fwr2 fwr3 fwr4 fwr5 fwr6 fwr7 fwr8 fwr9 fwr10 fwr11 fwr12 fwr13 fwr14 fwr15 fwr16 ftap fref vdd 0 delay_chain
.subckt write_load wr vc vss
XMW vc wr vc vss sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143 sa=0 sb=0 sd=0
Cw wr vss 3f
.ends
xfload1 fwr1 vc 0 write_load
xfload2 fwr2 vc 0 write_load
xfload3 fwr3 vc 0 write_load
xfload4 fwr4 vc 0 write_load
xfload5 fwr5 vc 0 write_load
xfload6 fwr6 vc 0 write_load
xfload7 fwr7 vc 0 write_load
xfload8 fwr8 vc 0 write_load
xfload9 fwr9 vc 0 write_load
xfload10 fwr10 vc 0 write_load
xfload11 fwr11 vc 0 write_load
xfload12 fwr12 vc 0 write_load
xfload13 fwr13 vc 0 write_load
xfload14 fwr14 vc 0 write_load
xfload15 fwr15 vc 0 write_load
xfload16 fwr16 vc 0 write_load
xftapload ftap 0 0 vdd vdd ftap_seen sky130_fd_sc_hd__inv_1
xfrefload fref 0 0 vdd vdd fref_seen sky130_fd_sc_hd__inv_1

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(enable) v(a_ref) v(wr1) v(wr16) v(tap) v(ref) v(early) v(lock_done) v(trim0) v(trim1) v(trim2) v(trim3) v(vctrl) v(fwr1) v(fwr16) v(fref) i(vchain) i(vpd)
tran 1n 5350n
meas tran chain_cal avg i(vchain) from=1210n to=1260n
meas tran pd_cal avg i(vpd) from=1210n to=1260n
meas tran chain_idle avg i(vchain) from=2u to=5u
meas tran pd_idle avg i(vpd) from=2u to=5u
let chain_power_uw = -chain_cal * v(vdd)[0] * 1e6
let pd_power_uw = -pd_cal * v(vdd)[0] * 1e6
let chain_idle_uw = -chain_idle * v(vdd)[0] * 1e6
let pd_idle_uw = -pd_idle * v(vdd)[0] * 1e6
echo "chain_power_uw = $&chain_power_uw"
echo "pd_power_uw = $&pd_power_uw"
echo "chain_idle_uw = $&chain_idle_uw"
echo "pd_idle_uw = $&pd_idle_uw"
wrdata lock_waves.txt v(enable) v(a_ref) v(wr1) v(wr16) v(tap) v(ref) v(early) v(lock_done) v(trim0) v(trim1) v(trim2) v(trim3) v(vctrl) v(fwr1) v(fwr16) v(fref)
.endc
