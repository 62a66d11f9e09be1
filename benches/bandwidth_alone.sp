* input bandwidth and lag of the sampling array alone

.include $ROOT/benches/bandwidth_array.spice

* tie aout and rbus to the host's reference
* In write mode aout sits behind the open M_out and rbus behind every open read switch, so the
* amplifier is only an AC ground there, and the reference through 10 ohm stands in for it.
Raout ref_src aout 10
Rrbus ref_src rbus 10
Cpin aout 0 2p

* hold the read lines off as the amplifier does in write mode
Rrd_en rd_en 0 10
.end
