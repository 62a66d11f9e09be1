* channel for the transfer benches

* supplies and references
Vdd vdd 0 {vdd}
Vhost vhost 0 {vdd}
Vref ref_src 0 0.6
Rvb ref_src vb 10
Rvc ref_src vc 10
Ibias 0 ibias 10u
* hold vctrl at vb as the precharge does
Rctrl ref_src vctrl 1k

* five input levels from a 50 ohm source, one per 1.9 us, then a ramp through the sixth burst
* The ramp spans 0.6 to 1.2 V from 2 ns before the trailing edge of A_in to 26 ns after it,
* so it covers all 16 instants at every corner with the chain at its fixed bias.
.param level1=0.6 level2=0.75 level3=0.9 level4=1.05 level5=1.2
.param ramp_start=9.602u ramp_end=9.630u ramp_low=0.6 ramp_high=1.2
Vlevel level_src 0 pwl(0 {level1} 1.9u {level1} 1.901u {level2} 3.8u {level2} 3.801u {level3}
+ 5.7u {level3} 5.701u {level4} 7.6u {level4} 7.601u {level5} 9.5u {level5} 9.501u {ramp_low}
+ {ramp_start} {ramp_low} {ramp_end} {ramp_high})
Rlevel level_src vin 50

* host logic through kit buffers
* One capture per level and one of the ramp, each followed by 17 reads.
Vain ain_src 0 pulse(0 {vdd} 100n 100p 100p 3.9n 1.9u 6)
Vrd1 rd_src rd2 pulse(0 {vdd} 200n 100p 100p 20n 100n 17)
Vrd2 rd2 rd3 pulse(0 {vdd} 2.1u 100p 100p 20n 100n 17)
Vrd3 rd3 rd4 pulse(0 {vdd} 4.0u 100p 100p 20n 100n 17)
Vrd4 rd4 rd5 pulse(0 {vdd} 5.9u 100p 100p 20n 100n 17)
Vrd5 rd5 rd6 pulse(0 {vdd} 7.8u 100p 100p 20n 100n 17)
Vrd6 rd6 0 pulse(0 {vdd} 9.7u 100p 100p 20n 100n 17)
xbuf_ain ain_src 0 0 vhost vhost a_in sky130_fd_sc_hd__buf_2
xbuf_rd rd_src 0 0 vhost vhost rd_clk sky130_fd_sc_hd__buf_2

* sequencer outputs from the host, through kit buffers
.param read_period=1.9u read_count=6
.include $ROOT/benches/host_readout.spice

* array, amplifier and chain
x_array vin vc out rbus wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 ptr1 ptr2 ptr3 ptr4 ptr5 ptr6 ptr7 ptr8 ptr9 ptr10 ptr11 ptr12 ptr13 ptr14 ptr15 ptr16 rd_en read_mode vdd 0 sampling_array
x_amp vb rbus out rd_clk read_mode rd_en ptr_clk ibias nbias vdd 0 readout_amp
x_chain a_in 0 wr_en vctrl trim0 trim1 trim2 trim3 nbias vc wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 tap ref vdd 0 delay_chain
Cout out 0 2p

* solve with KLU, several times faster on the whole channel
* A tight reltol and trtol keep integration error well under the 0.1 mV that the cell figures resolve.
.option klu reltol=1e-4 trtol=1
