* trim search against a fixed-bias reference chain

.include $ROOT/benches/lock_servo.spice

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
xfchain fa_in fa_ref fwr_en vb ftrim0 ftrim1 ftrim2 ftrim3 nbias vc fwr1 fwr2 fwr3 fwr4 fwr5 fwr6 fwr7 fwr8 fwr9 fwr10 fwr11 fwr12 fwr13 fwr14 fwr15 fwr16 ftap fref vdd 0 delay_chain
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
save v(vdd) v(enable) v(a_ref) v(wr1) v(wr16) v(tap) v(ref) v(early) v(lock_done) v(trim0) v(trim1) v(trim2) v(trim3) v(fwr1) v(fwr16) v(fref)
tran 1n 1700n
wrdata lock_waves.txt v(enable) v(a_ref) v(wr1) v(wr16) v(tap) v(ref) v(early) v(lock_done) v(trim0) v(trim1) v(trim2) v(trim3) v(fwr1) v(fwr16) v(fref)
.endc
