* sequencer in d_cosim after reset

* hold enable low, then release it with no pairs
Venable enable_src 0 pwl(0 0 5n 0 5.1n 1.8)
Vlow low_src 0 0
.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
asense [low_src low_src low_src enable_src] [d_early d_ptr_clk d_a_ref d_enable] sense

* run the compiled sequencer in Icarus
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["build/rtl/sequencer.vvp"]
alogic [d_early d_ptr_clk d_a_ref d_enable] [d_lock_done d_ptr16 d_ptr15 d_ptr14 d_ptr13 d_ptr12 d_ptr11 d_ptr10 d_ptr9 d_ptr8 d_ptr7 d_ptr6 d_ptr5 d_ptr4 d_ptr3 d_ptr2 d_ptr1 d_read_mode d_wr_en d_hold d_cp_en d_trim3 d_trim2 d_trim1 d_trim0] sequencer_logic

* bring wr_en and trim3 back to volts
.model drive dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=10p t_fall=10p)
adrive [d_wr_en d_trim3] [wr_en trim3] drive
Rwr_en wr_en 0 1meg
Rtrim3 trim3 0 1meg

.control
set num_threads=1
tran 10p 20n
meas tran wr_en_v find v(wr_en) at=15n
meas tran trim3_v find v(trim3) at=15n
echo "cosim_wr_en_v = $&wr_en_v"
echo "cosim_trim3_v = $&trim3_v"
.endc
.end
