* gain of a cell with a 20% smaller capacitor

.include $ROOT/build/xschem/sampling_array_small.spice
.include $ROOT/benches/transfer_channel.spice

* second channel whose cell 16 has a 20% smaller capacitor
* It shares the write lines and pointer, and is read only at the first and the last level.
* Its read_mode and rd_clk are its own, so it stays in reset between those reads.
Ibias_small 0 ibias_small 10u
Vread_mode_small read_mode_small_src 0 pulse(0 {vdd} 201n 100p 100p 1600n 7.6u 2)
xbuf_read_mode_small read_mode_small_src 0 0 vhost vhost read_mode_small sky130_fd_sc_hd__buf_2
Vrd_small1 rd_small_src rd_small2 pulse(0 {vdd} 200n 100p 100p 20n 100n 17)
Vrd_small2 rd_small2 0 pulse(0 {vdd} 7.8u 100p 100p 20n 100n 17)
xbuf_rd_small rd_small_src 0 0 vhost vhost rd_clk_small sky130_fd_sc_hd__buf_2
x_array_small vin vc out_small rbus_small wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 ptr1 ptr2 ptr3 ptr4 ptr5 ptr6 ptr7 ptr8 ptr9 ptr10 ptr11 ptr12 ptr13 ptr14 ptr15 ptr16 rd_en_small read_mode_small vdd 0 sampling_array_small
x_amp_small vb rbus_small out_small rd_clk_small read_mode_small rd_en_small ptr_clk_small ibias_small nbias_small vdd 0 readout_amp
Cout_small out_small 0 2p

.control
save v(out) v(out_small) v(rd_clk) v(rd_clk_small) v(vin)
tran 1n 9.52u
meas tran level1_v avg v(vin) from=60n to=100n
meas tran level2_v avg v(vin) from=1960n to=2000n
meas tran level3_v avg v(vin) from=3860n to=3900n
meas tran level4_v avg v(vin) from=5760n to=5800n
meas tran level5_v avg v(vin) from=7660n to=7700n
set wr_singlescale
set wr_vecnames
wrdata readout.txt v(out) v(rd_clk)
let small_out = v(out_small)
wrdata small.txt small_out v(rd_clk_small)
.endc
.end
