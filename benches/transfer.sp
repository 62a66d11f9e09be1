* cell transfer over five input levels and held-sample rate from a ramp

.include $ROOT/benches/transfer_channel.spice

.control
save v(out) v(rd_clk) v(vin) v(wr1) v(wr2) v(wr3) v(wr4) v(wr5) v(wr6) v(wr7) v(wr8) v(wr9) v(wr10)
+ v(wr11) v(wr12) v(wr13) v(wr14) v(wr15) v(wr16)
* A 10 ns maximum step lets the quiet stretches pass in few steps; the edges stay under the
* truncation error control (see the note on integration tolerance).
tran 1n 11.42u 0 10n
meas tran level1_v avg v(vin) from=60n to=100n
meas tran level2_v avg v(vin) from=1960n to=2000n
meas tran level3_v avg v(vin) from=3860n to=3900n
meas tran level4_v avg v(vin) from=5760n to=5800n
meas tran level5_v avg v(vin) from=7660n to=7700n
set wr_singlescale
set wr_vecnames
wrdata readout.txt v(out) v(rd_clk)

* record the ramp and the write lines of its burst
echo ramp_start_s = 9.602e-6
echo ramp_end_s = 9.630e-6
echo ramp_low_v = 0.6
echo ramp_high_v = 1.2
wrdata lines.txt v(wr1) v(wr2) v(wr3) v(wr4) v(wr5) v(wr6) v(wr7) v(wr8) v(wr9) v(wr10) v(wr11)
+ v(wr12) v(wr13) v(wr14) v(wr15) v(wr16)
.endc
.end
