* cell transfer over five input levels

.include $ROOT/benches/transfer_channel.spice

.control
save v(out) v(rd_clk) v(vin)
tran 1n 9.52u
meas tran level1_v avg v(vin) from=60n to=100n
meas tran level2_v avg v(vin) from=1960n to=2000n
meas tran level3_v avg v(vin) from=3860n to=3900n
meas tran level4_v avg v(vin) from=5760n to=5800n
meas tran level5_v avg v(vin) from=7660n to=7700n
set wr_singlescale
set wr_vecnames
wrdata readout.txt v(out) v(rd_clk)
.endc
.end
