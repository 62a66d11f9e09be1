* write and read switch window over vc

* The switches repeat the cell of the sampling_array schematic (write 7/0.15, read 0.65/0.15).
* Keep the two in step when a size changes there.

* set the supply and vc
Vdd vdd 0 {vdd}
Vvc vc 0 0.6

* measure on-resistance with 1 mV across each closed switch
Vwon wbot vc 1m
XMwon wbot vdd vc 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143 sa=0 sb=0 sd=0 mult=1 m=1
Vron rbot vc 1m
XMron rbot vdd vc 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 mult=1 m=1

* measure off-current from a plate 0.6 V below vc
Vwoff wfloat vc -0.6
XMwoff wfloat 0 vc 0 sky130_fd_pr__nfet_01v8 l=0.15 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143 sa=0 sb=0 sd=0 mult=1 m=1
Vroff rfloat vc -0.6
XMroff rfloat 0 vc 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.4462 nrs=0.4462 sa=0 sb=0 sd=0 mult=1 m=1

.control
save i(Vwon) i(Vron) i(Vwoff) i(Vroff)
dc Vvc 0.5 0.7 0.05

* The read bus sits at vb, which equals vc, so one sweep serves both switches.
let write_ron = 1m / abs(i(Vwon))
let read_ron = 1m / abs(i(Vron))
let write_ioff = 1e12 * abs(i(Vwoff))
let read_ioff = 1e12 * abs(i(Vroff))

* print one line per level
let k = 0
foreach tag 0p50 0p55 0p60 0p65 0p70
  let value = write_ron[k]
  echo "write_ron_ohm_vc$tag = $&value"
  let value = read_ron[k]
  echo "read_ron_ohm_vc$tag = $&value"
  let value = write_ioff[k]
  echo "write_ioff_pa_vc$tag = $&value"
  let value = read_ioff[k]
  echo "read_ioff_pa_vc$tag = $&value"
  let k = k + 1
end
.endc
.end
