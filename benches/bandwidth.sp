* input bandwidth of the sampling array

* set the supply and vc
Vdd vdd 0 {vdd}
Vvc vc 0 0.6

* drive from a 50 ohm source
Vsrc src 0 dc 0.6 ac 1
Rsrc src vin 50

* close every write switch with a kit inverter
Vlow low 0 0
.subckt write_driver wr vdd vss
Xinverter vss vss vss vdd vdd wr sky130_fd_sc_hd__inv_2
.ends write_driver
Xwr1 wr1 vdd 0 write_driver
Xwr2 wr2 vdd 0 write_driver
Xwr3 wr3 vdd 0 write_driver
Xwr4 wr4 vdd 0 write_driver
Xwr5 wr5 vdd 0 write_driver
Xwr6 wr6 vdd 0 write_driver
Xwr7 wr7 vdd 0 write_driver
Xwr8 wr8 vdd 0 write_driver
Xwr9 wr9 vdd 0 write_driver
Xwr10 wr10 vdd 0 write_driver
Xwr11 wr11 vdd 0 write_driver
Xwr12 wr12 vdd 0 write_driver
Xwr13 wr13 vdd 0 write_driver
Xwr14 wr14 vdd 0 write_driver
Xwr15 wr15 vdd 0 write_driver
Xwr16 wr16 vdd 0 write_driver

* hold aout and rbus at vb
* In write mode both sit behind open switches (M_out and the read switches), and the readout
* amplifier holds them at vb as a follower, so a source at vb stands in for it here.
Vaout aout 0 0.6
Vrbus rbus 0 0.6

* keep the array in write mode with no read line
Xdut vin vc aout rbus wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16
+ low low low low low low low low low low low low low low low low low low vdd 0 sampling_array

.control
save v(xdut.top) v(xdut.bottom1) v(xdut.bottom2) v(xdut.bottom3) v(xdut.bottom4) v(xdut.bottom5)
+ v(xdut.bottom6) v(xdut.bottom7) v(xdut.bottom8) v(xdut.bottom9) v(xdut.bottom10) v(xdut.bottom11)
+ v(xdut.bottom12) v(xdut.bottom13) v(xdut.bottom14) v(xdut.bottom15) v(xdut.bottom16)
let worst = 1e20
let worst_cell = 0
let worst_level = 0
let missing = 0

* sweep each input level
compose levels values 0.6 0.9 1.2
let index = 0
foreach tag 0p6 0p9 1p2
  let level = levels[index]
  let index = index + 1
  alter Vsrc dc = $&level
  ac dec 200 10meg 20g

* measure each cell across its capacitor
  foreach cell 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let across = db(v(xdut.top) - v(xdut.bottom{$cell}))
    let cell_f3db_hz = -1
    meas ac cell_f3db_hz when across=-3 fall=1
    if cell_f3db_hz > 0
      let f3_mhz = cell_f3db_hz / 1e6
      echo bw_mhz_cell{$cell}_at_{$tag} = $&f3_mhz
      if f3_mhz < worst
        let worst = f3_mhz
        let worst_cell = $cell
        let worst_level = level
      end
    else
      echo "bandwidth: cell $cell at level $tag never fell 3 dB"
      let missing = missing + 1
    end
  end
end

* report the worst cell and level
if missing = 0
  echo "bw_mhz = $&worst"
  echo "bw_worst_cell = $&worst_cell"
  echo "bw_worst_level_v = $&worst_level"
end
.endc
.end
