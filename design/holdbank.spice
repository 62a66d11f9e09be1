* Holdbank channel

.include sequencer.spice

.subckt holdbank vin vb vc ibias enable a_in a_ref rd_clk out lock_done vdd vss

* store the burst
x_array vin vc out rbus wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 ptr1 ptr2 ptr3 ptr4 ptr5 ptr6 ptr7 ptr8 ptr9 ptr10 ptr11 ptr12 ptr13 ptr14 ptr15 ptr16 rd_en read_mode vdd vss sampling_array

* read it back
x_amp vb rbus out rd_clk read_mode rd_en ptr_clk ibias nbias vdd vss readout_amp

* time the write switches
x_chain a_in a_ref wr_en vctrl trim0 trim1 trim2 trim3 nbias vc wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 tap ref vdd vss delay_chain

* lock the chain to a_ref
x_pd a_in tap ref cp_en hold vb nbias early vctrl vdd vss phase_detector

* search, hand over and point
x_seq enable a_in a_ref ptr_clk early trim0 trim1 trim2 trim3 cp_en hold wr_en read_mode ptr1 ptr2 ptr3 ptr4 ptr5 ptr6 ptr7 ptr8 ptr9 ptr10 ptr11 ptr12 ptr13 ptr14 ptr15 ptr16 lock_done vdd vss sequencer_io

.ends holdbank
