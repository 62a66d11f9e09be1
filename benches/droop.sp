* hold droop of the sampling array

* set the supply and vc
Vdd vdd 0 {vdd}
Vvc vc 0 0.6

* write every cell at 1.2 V from a 50 ohm source
Vsrc src 0 1.2
Rsrc src vin 50

* open the write switches at 5 ns through kit inverters
Vwrite write_n 0 pulse(0 {vdd} 5n 100p 100p 10u 20u)
.subckt write_driver write_n wr vdd vss
Xinverter write_n vss vss vdd vdd wr sky130_fd_sc_hd__inv_2
.ends write_driver
Xwr1 write_n wr1 vdd 0 write_driver
Xwr2 write_n wr2 vdd 0 write_driver
Xwr3 write_n wr3 vdd 0 write_driver
Xwr4 write_n wr4 vdd 0 write_driver
Xwr5 write_n wr5 vdd 0 write_driver
Xwr6 write_n wr6 vdd 0 write_driver
Xwr7 write_n wr7 vdd 0 write_driver
Xwr8 write_n wr8 vdd 0 write_driver
Xwr9 write_n wr9 vdd 0 write_driver
Xwr10 write_n wr10 vdd 0 write_driver
Xwr11 write_n wr11 vdd 0 write_driver
Xwr12 write_n wr12 vdd 0 write_driver
Xwr13 write_n wr13 vdd 0 write_driver
Xwr14 write_n wr14 vdd 0 write_driver
Xwr15 write_n wr15 vdd 0 write_driver
Xwr16 write_n wr16 vdd 0 write_driver

* enter read mode at 10 ns and leave it at 1.75 us through a kit buffer
Vmode mode 0 pulse(0 {vdd} 10n 100p 100p 1.74u 4u)
Xmode mode 0 0 vdd vdd read_mode sky130_fd_sc_hd__buf_2

* hold aout and rbus at vb
* The readout amplifier holds out at vb during reset and its inverting input near vb while reading,
* so a source at vb stands in for it. Every read line stays low, so each bottom plate floats at
* vc - 0.6 V for the whole readout.
Vaout aout 0 0.6
Vrbus rbus 0 0.6
Vlow low 0 0

Xdut vin vc aout rbus wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16
+ low low low low low low low low low low low low low low low low low read_mode vdd 0 sampling_array

.control
save vdd vc v(xdut.top) v(xdut.in_on) v(xdut.in_off) v(xdut.out_on) v(xdut.out_off)
+ v(xdut.bottom1) v(xdut.bottom2) v(xdut.bottom3) v(xdut.bottom4) v(xdut.bottom5) v(xdut.bottom6)
+ v(xdut.bottom7) v(xdut.bottom8) v(xdut.bottom9) v(xdut.bottom10) v(xdut.bottom11) v(xdut.bottom12)
+ v(xdut.bottom13) v(xdut.bottom14) v(xdut.bottom15) v(xdut.bottom16)
tran 100p 1.8u 0 1n

* hold from 30 ns, after the mode change, for one readout of 1.7 us
let missing = 0
let droop_max = 0
let worst_cell = 0
let plate_low = 1e3
foreach cell 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let across = v(xdut.top) - v(xdut.bottom{$cell})
  let start = -1
  let stop = -1
  let plate = -1e3
  meas tran start find across at=30n
  meas tran stop find across at=1.73u
  meas tran plate find v(xdut.bottom{$cell}) at=30n
  if plate < -100 | start < -0.5 | stop < -0.5
    let missing = missing + 1
  end
  let droop = 1e3 * abs(start - stop)
  echo droop_mv_cell{$cell} = $&droop
  if droop > droop_max
    let droop_max = droop
    let worst_cell = $cell
  end
  if plate < plate_low
    let plate_low = plate
  end
end

* take the write pedestal before the mode change
let held = -1e3
let reference = -1e3
meas tran held find v(xdut.bottom1) at=9n
meas tran reference find v(vc) at=9n
if held < -100 | reference < -100
  let missing = missing + 1
end

* check break-before-make in both directions
let supply = v(vdd)[0]
let low_level = 0.1 * supply
let high_level = 0.9 * supply
let in_open = -1
let out_closing = -1
let out_open = -1
let in_closing = -1
meas tran in_open when v(xdut.in_on)=low_level fall=1
meas tran out_closing when v(xdut.out_off)=high_level fall=1
meas tran out_open when v(xdut.out_on)=low_level fall=1
meas tran in_closing when v(xdut.in_off)=high_level fall=1
if in_open < 0 | out_closing < 0 | out_open < 0 | in_closing < 0
  let missing = missing + 1
end

if missing = 0
  echo "droop_mv = $&droop_max"
  echo "droop_worst_cell = $&worst_cell"
  echo "plate_floating_v = $&plate_low"
  let pedestal = 1e3 * (reference - held)
  echo "pedestal_mv = $&pedestal"
  let gap = 1e12 * (out_closing - in_open)
  echo "mode_gap_enter_read_ps = $&gap"
  let gap = 1e12 * (in_closing - out_open)
  echo "mode_gap_leave_read_ps = $&gap"
else
  echo "droop: $&missing measurements found no value"
end
.endc
.end
