* sequencer in d_cosim with kit output drivers

.subckt sequencer_io enable a_in a_ref ptr_clk early trim0 trim1 trim2 trim3 cp_en hold wr_en read_mode ptr1 ptr2 ptr3 ptr4 ptr5 ptr6 ptr7 ptr8 ptr9 ptr10 ptr11 ptr12 ptr13 ptr14 ptr15 ptr16 lock_done vdd vss

* sense the inputs at half the supply
* The logic steps on ptr_clk, which follows rd_clk outside read mode, so rd_clk itself is not sensed.
* Both thresholds are equal, because a bridge output that passes through X gives Icarus two edges
* (1 to X and X to 0) for one fall, which doubled the pair count.
.model sequencer_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
asense [a_in early ptr_clk a_ref enable] [d_a_in d_early d_ptr_clk d_a_ref d_enable] sequencer_sense

* run the synthesisable sequencer in Icarus
* Vectors are listed MSB first, as d_cosim packs them into the wrapper's ports.
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
alogic [d_a_in d_early d_ptr_clk d_a_ref d_enable] [d_lock_done d_ptr16 d_ptr15 d_ptr14 d_ptr13 d_ptr12 d_ptr11 d_ptr10 d_ptr9 d_ptr8 d_ptr7 d_ptr6 d_ptr5 d_ptr4 d_ptr3 d_ptr2 d_ptr1 d_read_mode d_wr_en d_hold d_cp_en d_trim3 d_trim2 d_trim1 d_trim0] sequencer_logic

* drive each output through a kit buffer
* The bridge stands for the flip-flop's own output stage, so the buffer sees a real edge of 100 ps.
.model sequencer_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p input_load=1f)
adrive [d_lock_done d_ptr16 d_ptr15 d_ptr14 d_ptr13 d_ptr12 d_ptr11 d_ptr10 d_ptr9 d_ptr8 d_ptr7 d_ptr6 d_ptr5 d_ptr4 d_ptr3 d_ptr2 d_ptr1 d_read_mode d_wr_en d_hold d_cp_en d_trim3 d_trim2 d_trim1 d_trim0] [r_lock_done r_ptr16 r_ptr15 r_ptr14 r_ptr13 r_ptr12 r_ptr11 r_ptr10 r_ptr9 r_ptr8 r_ptr7 r_ptr6 r_ptr5 r_ptr4 r_ptr3 r_ptr2 r_ptr1 r_read_mode r_wr_en r_hold r_cp_en r_trim3 r_trim2 r_trim1 r_trim0] sequencer_drive
xbuf_trim0 r_trim0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf_trim1 r_trim1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf_trim2 r_trim2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf_trim3 r_trim3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf_cp_en r_cp_en vss vss vdd vdd cp_en sky130_fd_sc_hd__buf_2
xbuf_hold r_hold vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
xbuf_wr_en r_wr_en vss vss vdd vdd wr_en sky130_fd_sc_hd__buf_2
xbuf_read_mode r_read_mode vss vss vdd vdd read_mode sky130_fd_sc_hd__buf_2
xbuf_ptr1 r_ptr1 vss vss vdd vdd ptr1 sky130_fd_sc_hd__buf_2
xbuf_ptr2 r_ptr2 vss vss vdd vdd ptr2 sky130_fd_sc_hd__buf_2
xbuf_ptr3 r_ptr3 vss vss vdd vdd ptr3 sky130_fd_sc_hd__buf_2
xbuf_ptr4 r_ptr4 vss vss vdd vdd ptr4 sky130_fd_sc_hd__buf_2
xbuf_ptr5 r_ptr5 vss vss vdd vdd ptr5 sky130_fd_sc_hd__buf_2
xbuf_ptr6 r_ptr6 vss vss vdd vdd ptr6 sky130_fd_sc_hd__buf_2
xbuf_ptr7 r_ptr7 vss vss vdd vdd ptr7 sky130_fd_sc_hd__buf_2
xbuf_ptr8 r_ptr8 vss vss vdd vdd ptr8 sky130_fd_sc_hd__buf_2
xbuf_ptr9 r_ptr9 vss vss vdd vdd ptr9 sky130_fd_sc_hd__buf_2
xbuf_ptr10 r_ptr10 vss vss vdd vdd ptr10 sky130_fd_sc_hd__buf_2
xbuf_ptr11 r_ptr11 vss vss vdd vdd ptr11 sky130_fd_sc_hd__buf_2
xbuf_ptr12 r_ptr12 vss vss vdd vdd ptr12 sky130_fd_sc_hd__buf_2
xbuf_ptr13 r_ptr13 vss vss vdd vdd ptr13 sky130_fd_sc_hd__buf_2
xbuf_ptr14 r_ptr14 vss vss vdd vdd ptr14 sky130_fd_sc_hd__buf_2
xbuf_ptr15 r_ptr15 vss vss vdd vdd ptr15 sky130_fd_sc_hd__buf_2
xbuf_ptr16 r_ptr16 vss vss vdd vdd ptr16 sky130_fd_sc_hd__buf_2
xbuf_lock_done r_lock_done vss vss vdd vdd lock_done sky130_fd_sc_hd__buf_2
.ends sequencer_io
