* delay chain lock from enable, dropped and early reference, idle gap

.include $ROOT/benches/lock_servo.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(enable) v(a_ref) v(wr1) v(wr16) v(tap) v(ref) v(early) v(lock_done) v(trim0) v(trim1) v(trim2) v(trim3) v(vctrl) i(vchain) i(vpd)
* A 10 ns maximum step lets the quiet stretches pass in few steps; the edges stay under the
* truncation error control (see the note on integration tolerance).
tran 1n 5450n 0 10n
meas tran chain_cal avg i(vchain) from=1210n to=1260n
meas tran pd_cal avg i(vpd) from=1210n to=1260n
meas tran chain_idle avg i(vchain) from=2u to=5u
meas tran pd_idle avg i(vpd) from=2u to=5u
let chain_power_uw = -chain_cal * v(vdd)[0] * 1e6
let pd_power_uw = -pd_cal * v(vdd)[0] * 1e6
let chain_idle_uw = -chain_idle * v(vdd)[0] * 1e6
let pd_idle_uw = -pd_idle * v(vdd)[0] * 1e6
echo "chain_power_uw = $&chain_power_uw"
echo "pd_power_uw = $&pd_power_uw"
echo "chain_idle_uw = $&chain_idle_uw"
echo "pd_idle_uw = $&pd_idle_uw"
wrdata lock_waves.txt v(enable) v(a_ref) v(wr1) v(wr16) v(tap) v(ref) v(early) v(lock_done) v(trim0) v(trim1) v(trim2) v(trim3) v(vctrl)
.endc
