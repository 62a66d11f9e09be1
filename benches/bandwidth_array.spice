* sampling array from a 50 ohm source for the bandwidth benches

* set the supply, and vb and vc through the host's references
Vdd vdd 0 {vdd}
Vref ref_src 0 0.6
Rvb ref_src vb 10
Rvc ref_src vc 10

* hold each level for one write pulse, then step it by 20 mV
* The input switch is bootstrapped only while a write line is high, so the array is
* measured in the time domain, from the step response inside each write pulse, and not
* by an AC analysis around an operating point that has no boosted gate.
.param step=20m
Vsrc src 0 pwl(0 0.6 15n 0.6 15.05n {0.6+step} 23.9n {0.6+step} 24n 0.9 39n 0.9 39.05n {0.9+step}
+ 47.9n {0.9+step} 48n 1.2 63n 1.2 63.05n {1.2+step})
Rsrc src vin_pad 50
Vin_probe vin_pad vin 0

* pulse every write line through a kit inverter
Vwr wr_src 0 pwl(0 1.8 10n 1.8 10.1n 0 22.5n 0 22.6n 1.8 34n 1.8 34.1n 0 46.5n 0 46.6n 1.8 58n 1.8 58.1n 0)
.subckt write_driver in wr vdd vss
Xinverter in vss vss vdd vdd wr sky130_fd_sc_hd__inv_2
.ends write_driver
Xwr1 wr_src wr1 vdd 0 write_driver
Xwr2 wr_src wr2 vdd 0 write_driver
Xwr3 wr_src wr3 vdd 0 write_driver
Xwr4 wr_src wr4 vdd 0 write_driver
Xwr5 wr_src wr5 vdd 0 write_driver
Xwr6 wr_src wr6 vdd 0 write_driver
Xwr7 wr_src wr7 vdd 0 write_driver
Xwr8 wr_src wr8 vdd 0 write_driver
Xwr9 wr_src wr9 vdd 0 write_driver
Xwr10 wr_src wr10 vdd 0 write_driver
Xwr11 wr_src wr11 vdd 0 write_driver
Xwr12 wr_src wr12 vdd 0 write_driver
Xwr13 wr_src wr13 vdd 0 write_driver
Xwr14 wr_src wr14 vdd 0 write_driver
Xwr15 wr_src wr15 vdd 0 write_driver
Xwr16 wr_src wr16 vdd 0 write_driver

* keep the array in write mode with no pointer
Xdut vin vc aout rbus wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rd_en 0 vdd 0 sampling_array

* solve with KLU, steps from truncation error
* A vntol of 0.1 uV and a 50 ps maximum step hold bw_mhz within 6 MHz of a fixed 5 ps step,
* in an eighth of the steps.
.option klu reltol=1e-4 vntol=1e-7 trtol=1

.control
save v(src) v(vin) v(xdut.top) v(xdut.bottom1) v(xdut.bottom16) i(Vin_probe)
+ v(xdut.bottom2) v(xdut.bottom3) v(xdut.bottom4) v(xdut.bottom5) v(xdut.bottom6) v(xdut.bottom7)
+ v(xdut.bottom8) v(xdut.bottom9) v(xdut.bottom10) v(xdut.bottom11) v(xdut.bottom12)
+ v(xdut.bottom13) v(xdut.bottom14) v(xdut.bottom15)
tran 1p 70n 0 50p

* record the schedule for the measurement
echo step_v = 0.02
echo level1_v = 0.6
echo level2_v = 0.9
echo level3_v = 1.2
echo step1_s = 15e-9
echo step2_s = 39e-9
echo step3_s = 63e-9
echo window_s = 7e-9

* write each step and its settling
set wr_singlescale
set wr_vecnames
linearize
wrdata steps.txt v(src) v(vin) v(xdut.top) i(Vin_probe) v(xdut.bottom1) v(xdut.bottom2)
+ v(xdut.bottom3) v(xdut.bottom4) v(xdut.bottom5) v(xdut.bottom6) v(xdut.bottom7) v(xdut.bottom8)
+ v(xdut.bottom9) v(xdut.bottom10) v(xdut.bottom11) v(xdut.bottom12) v(xdut.bottom13)
+ v(xdut.bottom14) v(xdut.bottom15) v(xdut.bottom16)
.endc
