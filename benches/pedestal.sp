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
.param read_period=10u read_count=1
.include $ROOT/benches/host_readout.spice

* array, amplifier and chain
x_array vin vc out rbus wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 ptr1 ptr2 ptr3 ptr4 ptr5 ptr6 ptr7 ptr8 ptr9 ptr10 ptr11 ptr12 ptr13 ptr14 ptr15 ptr16 rd_en read_mode vdd 0 sampling_array
x_amp vb rbus out rd_clk read_mode rd_en ptr_clk ibias nbias vdd 0 readout_amp
x_chain a_in 0 wr_en vctrl trim0 trim1 trim2 trim3 nbias vc wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 tap ref vdd 0 delay_chain
Cout out 0 2p

* solve with KLU, several times faster on the whole channel
* A tight reltol and trtol keep integration error well under the 0.1 mV that the cell figures resolve.
.option klu reltol=1e-4 trtol=1

.control
save v(out) v(rd_clk) v(vin)
* A 10 ns maximum step lets the quiet stretches pass in few steps; the edges stay under the
* truncation error control (see the note on integration tolerance).
tran 1n 1920n 0 10n
meas tran level_v avg v(vin) from=60n to=100n
set wr_singlescale
set wr_vecnames
wrdata readout.txt v(out) v(rd_clk)
.endc
.end
