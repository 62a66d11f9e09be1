* cell offsets at 0.9 V with the chain at a fixed vctrl


* supplies and references
Vdd vdd 0 {vdd}
Vhost vhost 0 {vdd}
Vref ref_src 0 0.6
Rvb ref_src vb 10
Rvc ref_src vc 10
Ibias 0 ibias 10u
* hold vctrl at vb as the precharge does
Rctrl ref_src vctrl 1k

* input level from a 50 ohm source
.param level=0.9
Vlevel level_src 0 {level}
Rlevel level_src vin 50

* host logic through kit buffers
Vain ain_src 0 pulse(0 {vdd} 50n 100p 100p 3.9n 50n 2)
Vrd rd_src 0 pulse(0 {vdd} 200n 100p 100p 20n 100n 17)
xbuf_ain ain_src 0 0 vhost vhost a_in sky130_fd_sc_hd__buf_2
xbuf_rd rd_src 0 0 vhost vhost rd_clk sky130_fd_sc_hd__buf_2

* sequencer outputs from the host, through kit buffers
* read_mode rises just after the first rd_clk edge and falls just after the 17th. Each pointer bit
* moves 5 ns after an rd_clk edge, once rd_en has fallen, as ptr_clk would move it.
Vread_mode read_mode_src 0 pulse(0 {vdd} 201n 100p 100p 1600n 10u 1)
xbuf_read_mode read_mode_src 0 0 vhost vhost read_mode sky130_fd_sc_hd__buf_2
xinv_wr_en read_mode_src 0 0 vhost vhost wr_en sky130_fd_sc_hd__inv_2
Vptr1 ptr1_src 0 pulse(0 {vdd} 205n 100p 100p 99.8n 10u 1)
xbuf_ptr1 ptr1_src 0 0 vhost vhost ptr1 sky130_fd_sc_hd__buf_2
Vptr2 ptr2_src 0 pulse(0 {vdd} 305n 100p 100p 99.8n 10u 1)
xbuf_ptr2 ptr2_src 0 0 vhost vhost ptr2 sky130_fd_sc_hd__buf_2
Vptr3 ptr3_src 0 pulse(0 {vdd} 405n 100p 100p 99.8n 10u 1)
xbuf_ptr3 ptr3_src 0 0 vhost vhost ptr3 sky130_fd_sc_hd__buf_2
Vptr4 ptr4_src 0 pulse(0 {vdd} 505n 100p 100p 99.8n 10u 1)
xbuf_ptr4 ptr4_src 0 0 vhost vhost ptr4 sky130_fd_sc_hd__buf_2
Vptr5 ptr5_src 0 pulse(0 {vdd} 605n 100p 100p 99.8n 10u 1)
xbuf_ptr5 ptr5_src 0 0 vhost vhost ptr5 sky130_fd_sc_hd__buf_2
Vptr6 ptr6_src 0 pulse(0 {vdd} 705n 100p 100p 99.8n 10u 1)
xbuf_ptr6 ptr6_src 0 0 vhost vhost ptr6 sky130_fd_sc_hd__buf_2
Vptr7 ptr7_src 0 pulse(0 {vdd} 805n 100p 100p 99.8n 10u 1)
xbuf_ptr7 ptr7_src 0 0 vhost vhost ptr7 sky130_fd_sc_hd__buf_2
Vptr8 ptr8_src 0 pulse(0 {vdd} 905n 100p 100p 99.8n 10u 1)
xbuf_ptr8 ptr8_src 0 0 vhost vhost ptr8 sky130_fd_sc_hd__buf_2
Vptr9 ptr9_src 0 pulse(0 {vdd} 1005n 100p 100p 99.8n 10u 1)
xbuf_ptr9 ptr9_src 0 0 vhost vhost ptr9 sky130_fd_sc_hd__buf_2
Vptr10 ptr10_src 0 pulse(0 {vdd} 1105n 100p 100p 99.8n 10u 1)
xbuf_ptr10 ptr10_src 0 0 vhost vhost ptr10 sky130_fd_sc_hd__buf_2
Vptr11 ptr11_src 0 pulse(0 {vdd} 1205n 100p 100p 99.8n 10u 1)
xbuf_ptr11 ptr11_src 0 0 vhost vhost ptr11 sky130_fd_sc_hd__buf_2
Vptr12 ptr12_src 0 pulse(0 {vdd} 1305n 100p 100p 99.8n 10u 1)
xbuf_ptr12 ptr12_src 0 0 vhost vhost ptr12 sky130_fd_sc_hd__buf_2
Vptr13 ptr13_src 0 pulse(0 {vdd} 1405n 100p 100p 99.8n 10u 1)
xbuf_ptr13 ptr13_src 0 0 vhost vhost ptr13 sky130_fd_sc_hd__buf_2
Vptr14 ptr14_src 0 pulse(0 {vdd} 1505n 100p 100p 99.8n 10u 1)
xbuf_ptr14 ptr14_src 0 0 vhost vhost ptr14 sky130_fd_sc_hd__buf_2
Vptr15 ptr15_src 0 pulse(0 {vdd} 1605n 100p 100p 99.8n 10u 1)
xbuf_ptr15 ptr15_src 0 0 vhost vhost ptr15 sky130_fd_sc_hd__buf_2
Vptr16 ptr16_src 0 pulse(0 {vdd} 1705n 100p 100p 99.8n 10u 1)
xbuf_ptr16 ptr16_src 0 0 vhost vhost ptr16 sky130_fd_sc_hd__buf_2
* trim code 1000
xbuf_trim3 vhost 0 0 vhost vhost trim3 sky130_fd_sc_hd__buf_2
xbuf_trim0 0 0 0 vhost vhost trim0 sky130_fd_sc_hd__buf_2
xbuf_trim1 0 0 0 vhost vhost trim1 sky130_fd_sc_hd__buf_2
xbuf_trim2 0 0 0 vhost vhost trim2 sky130_fd_sc_hd__buf_2

* array, amplifier and chain
x_array vin vc out rbus wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 ptr1 ptr2 ptr3 ptr4 ptr5 ptr6 ptr7 ptr8 ptr9 ptr10 ptr11 ptr12 ptr13 ptr14 ptr15 ptr16 rd_en read_mode vdd 0 sampling_array
x_amp vb rbus out rd_clk read_mode rd_en ptr_clk ibias nbias vdd 0 readout_amp
x_chain a_in 0 wr_en vctrl trim0 trim1 trim2 trim3 nbias wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 tap ref vdd 0 delay_chain
Cout out 0 2p

* solve with KLU, several times faster on the whole channel
* A tight reltol and trtol keep integration error well under the 0.1 mV that the cell figures resolve.
.option klu reltol=1e-4 trtol=1

.control
save v(out) v(rd_clk) v(vin)
tran 1n 1920n
meas tran level_v avg v(vin) from=60n to=100n
set wr_singlescale
set wr_vecnames
wrdata readout.txt v(out) v(rd_clk)
.endc
.end
