* host stand-in for the sequencer's read outputs

* drive read_mode, wr_en, the pointer and the trim from the host
* The deck sets read_period and read_count, one readout of 17 rd_clk pulses from 200 ns per period.
* read_mode rises just after the first rd_clk edge and falls just after the 17th. Each pointer bit
* moves 5 ns after an rd_clk edge, once rd_en has fallen, as ptr_clk would move it.
* These lines move at most twice a readout, so each is a source with 100 ps edges behind 500 ohm,
* about a kit buffer's output resistance, in place of the buffer itself.
Vread_mode read_mode_src 0 pulse(0 {vdd} 201n 100p 100p 1600n {read_period} {read_count})
Rread_mode read_mode_src read_mode 500
Vwr_en wr_en_src 0 pulse({vdd} 0 201n 100p 100p 1600n {read_period} {read_count})
Rwr_en wr_en_src wr_en 500
Vptr1 ptr1_src 0 pulse(0 {vdd} 205n 100p 100p 99.8n {read_period} {read_count})
Rptr1 ptr1_src ptr1 500
Vptr2 ptr2_src 0 pulse(0 {vdd} 305n 100p 100p 99.8n {read_period} {read_count})
Rptr2 ptr2_src ptr2 500
Vptr3 ptr3_src 0 pulse(0 {vdd} 405n 100p 100p 99.8n {read_period} {read_count})
Rptr3 ptr3_src ptr3 500
Vptr4 ptr4_src 0 pulse(0 {vdd} 505n 100p 100p 99.8n {read_period} {read_count})
Rptr4 ptr4_src ptr4 500
Vptr5 ptr5_src 0 pulse(0 {vdd} 605n 100p 100p 99.8n {read_period} {read_count})
Rptr5 ptr5_src ptr5 500
Vptr6 ptr6_src 0 pulse(0 {vdd} 705n 100p 100p 99.8n {read_period} {read_count})
Rptr6 ptr6_src ptr6 500
Vptr7 ptr7_src 0 pulse(0 {vdd} 805n 100p 100p 99.8n {read_period} {read_count})
Rptr7 ptr7_src ptr7 500
Vptr8 ptr8_src 0 pulse(0 {vdd} 905n 100p 100p 99.8n {read_period} {read_count})
Rptr8 ptr8_src ptr8 500
Vptr9 ptr9_src 0 pulse(0 {vdd} 1005n 100p 100p 99.8n {read_period} {read_count})
Rptr9 ptr9_src ptr9 500
Vptr10 ptr10_src 0 pulse(0 {vdd} 1105n 100p 100p 99.8n {read_period} {read_count})
Rptr10 ptr10_src ptr10 500
Vptr11 ptr11_src 0 pulse(0 {vdd} 1205n 100p 100p 99.8n {read_period} {read_count})
Rptr11 ptr11_src ptr11 500
Vptr12 ptr12_src 0 pulse(0 {vdd} 1305n 100p 100p 99.8n {read_period} {read_count})
Rptr12 ptr12_src ptr12 500
Vptr13 ptr13_src 0 pulse(0 {vdd} 1405n 100p 100p 99.8n {read_period} {read_count})
Rptr13 ptr13_src ptr13 500
Vptr14 ptr14_src 0 pulse(0 {vdd} 1505n 100p 100p 99.8n {read_period} {read_count})
Rptr14 ptr14_src ptr14 500
Vptr15 ptr15_src 0 pulse(0 {vdd} 1605n 100p 100p 99.8n {read_period} {read_count})
Rptr15 ptr15_src ptr15 500
Vptr16 ptr16_src 0 pulse(0 {vdd} 1705n 100p 100p 99.8n {read_period} {read_count})
Rptr16 ptr16_src ptr16 500
* trim code 1000
Rtrim3 vhost trim3 500
Rtrim0 0 trim0 500
Rtrim1 0 trim1 500
Rtrim2 0 trim2 500
