* sequencer in d_cosim after reset and two pairs

* hold enable low, then release it and send two pairs
* early is high only while a_ref rises in the second pair, so trim3 falls after it. A pair counts
* only when a_in fell once before it, so trim3 stays high if a_in, a_ref or early is out of place
* in the input vector.
Venable enable_src 0 pwl(0 0 5n 0 5.1n 1.8)
Vain ain_src 0 pwl(0 0 10n 0 10.1n 1.8 14n 1.8 14.1n 0 60n 0 60.1n 1.8 64n 1.8 64.1n 0)
Varef aref_src 0 pwl(0 0 30n 0 30.1n 1.8 34n 1.8 34.1n 0 80n 0 80.1n 1.8 84n 1.8 84.1n 0)
Vearly early_src 0 pwl(0 0 75n 0 75.1n 1.8 90n 1.8 90.1n 0)
Vlow low_src 0 0
.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
asense [ain_src early_src low_src aref_src enable_src] [d_a_in d_early d_ptr_clk d_a_ref d_enable] sense

* run the compiled sequencer in Icarus
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["build/rtl/sequencer.vvp"]
alogic [d_a_in d_early d_ptr_clk d_a_ref d_enable] [d_lock_done d_ptr16 d_ptr15 d_ptr14 d_ptr13 d_ptr12 d_ptr11 d_ptr10 d_ptr9 d_ptr8 d_ptr7 d_ptr6 d_ptr5 d_ptr4 d_ptr3 d_ptr2 d_ptr1 d_read_mode d_wr_en d_hold d_cp_en d_trim3 d_trim2 d_trim1 d_trim0] sequencer_logic

* bring wr_en and trim3 back to volts
.model drive dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=10p t_fall=10p)
adrive [d_wr_en d_trim3] [wr_en trim3] drive
Rwr_en wr_en 0 1meg
Rtrim3 trim3 0 1meg

.control
set num_threads=1
tran 10p 100n
meas tran wr_en_v find v(wr_en) at=25n
meas tran trim3_v find v(trim3) at=25n
meas tran trim3_pairs_v find v(trim3) at=95n
echo "cosim_wr_en_v = $&wr_en_v"
echo "cosim_trim3_v = $&trim3_v"
echo "cosim_trim3_pairs_v = $&trim3_pairs_v"
.endc
.end
