* input bandwidth and lag of the sampling array beside the readout amplifier

.include $ROOT/benches/bandwidth_array.spice

* hold aout and rbus with the readout amplifier, a follower of vb in write mode
Xamp vb rbus aout 0 0 rd_en ptr_clk ibias nbias vdd 0 readout_amp
Ibias vdd ibias 10u
Cpin aout 0 2p

.end
