* host stand-in for the sequencer's read outputs

* drive read_mode, wr_en, the pointer and the trim through kit buffers
* The deck sets read_period and read_count, one readout of 17 rd_clk pulses from 200 ns per period.
* read_mode rises just after the first rd_clk edge and falls just after the 17th. Each pointer bit
* moves 5 ns after an rd_clk edge, once rd_en has fallen, as ptr_clk would move it.
Vread_mode read_mode_src 0 pulse(0 {vdd} 201n 100p 100p 1600n {read_period} {read_count})
xbuf_read_mode read_mode_src 0 0 vhost vhost read_mode sky130_fd_sc_hd__buf_2
xinv_wr_en read_mode_src 0 0 vhost vhost wr_en sky130_fd_sc_hd__inv_2
Vptr1 ptr1_src 0 pulse(0 {vdd} 205n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr1 ptr1_src 0 0 vhost vhost ptr1 sky130_fd_sc_hd__buf_2
Vptr2 ptr2_src 0 pulse(0 {vdd} 305n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr2 ptr2_src 0 0 vhost vhost ptr2 sky130_fd_sc_hd__buf_2
Vptr3 ptr3_src 0 pulse(0 {vdd} 405n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr3 ptr3_src 0 0 vhost vhost ptr3 sky130_fd_sc_hd__buf_2
Vptr4 ptr4_src 0 pulse(0 {vdd} 505n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr4 ptr4_src 0 0 vhost vhost ptr4 sky130_fd_sc_hd__buf_2
Vptr5 ptr5_src 0 pulse(0 {vdd} 605n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr5 ptr5_src 0 0 vhost vhost ptr5 sky130_fd_sc_hd__buf_2
Vptr6 ptr6_src 0 pulse(0 {vdd} 705n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr6 ptr6_src 0 0 vhost vhost ptr6 sky130_fd_sc_hd__buf_2
Vptr7 ptr7_src 0 pulse(0 {vdd} 805n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr7 ptr7_src 0 0 vhost vhost ptr7 sky130_fd_sc_hd__buf_2
Vptr8 ptr8_src 0 pulse(0 {vdd} 905n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr8 ptr8_src 0 0 vhost vhost ptr8 sky130_fd_sc_hd__buf_2
Vptr9 ptr9_src 0 pulse(0 {vdd} 1005n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr9 ptr9_src 0 0 vhost vhost ptr9 sky130_fd_sc_hd__buf_2
Vptr10 ptr10_src 0 pulse(0 {vdd} 1105n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr10 ptr10_src 0 0 vhost vhost ptr10 sky130_fd_sc_hd__buf_2
Vptr11 ptr11_src 0 pulse(0 {vdd} 1205n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr11 ptr11_src 0 0 vhost vhost ptr11 sky130_fd_sc_hd__buf_2
Vptr12 ptr12_src 0 pulse(0 {vdd} 1305n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr12 ptr12_src 0 0 vhost vhost ptr12 sky130_fd_sc_hd__buf_2
Vptr13 ptr13_src 0 pulse(0 {vdd} 1405n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr13 ptr13_src 0 0 vhost vhost ptr13 sky130_fd_sc_hd__buf_2
Vptr14 ptr14_src 0 pulse(0 {vdd} 1505n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr14 ptr14_src 0 0 vhost vhost ptr14 sky130_fd_sc_hd__buf_2
Vptr15 ptr15_src 0 pulse(0 {vdd} 1605n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr15 ptr15_src 0 0 vhost vhost ptr15 sky130_fd_sc_hd__buf_2
Vptr16 ptr16_src 0 pulse(0 {vdd} 1705n 100p 100p 99.8n {read_period} {read_count})
xbuf_ptr16 ptr16_src 0 0 vhost vhost ptr16 sky130_fd_sc_hd__buf_2
* trim code 1000
xbuf_trim3 vhost 0 0 vhost vhost trim3 sky130_fd_sc_hd__buf_2
xbuf_trim0 0 0 0 vhost vhost trim0 sky130_fd_sc_hd__buf_2
xbuf_trim1 0 0 0 vhost vhost trim1 sky130_fd_sc_hd__buf_2
xbuf_trim2 0 0 0 vhost vhost trim2 sky130_fd_sc_hd__buf_2
