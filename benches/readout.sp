* readout settling into 2 pF after a 20 ns reset

* Three copies of the array and amplifier are written alike (cells 1 and 3 at 0.6 V, cells 2 and 4
* at 1.2 V) and read in the order 1, 2, 3, 4. In the sequence copy, cells 1 and 2 follow a long
* reset, cell 3 follows cell 2 and cell 4 follows cell 3, each after a 20 ns reset. Each reference
* copy gives one of cells 3 and 4 a long reset instead, with every earlier event moved sooner, so
* that cell reads at the same instant with the same history and its value is the long-reset value.

.subckt rig vin_src wr1_src wr2_src wr3_src wr4_src wr_rest_src clk_src mode_src ptr1_src ptr2_src
+ ptr3_src ptr4_src aout rd_clk rd_en vdd_amp vdd
* drive the references and the input through 50 ohm
Vvb_host vb_host 0 0.6
Rvb vb_host vb 50
Vvc_host vc_host 0 0.6
Rvc vc_host vc 50
Rvin vin_src vin 50

* drive the logic inputs through kit buffers
Xwr1 wr1_src 0 0 vdd vdd wr1 sky130_fd_sc_hd__buf_2
Xwr2 wr2_src 0 0 vdd vdd wr2 sky130_fd_sc_hd__buf_2
Xwr3 wr3_src 0 0 vdd vdd wr3 sky130_fd_sc_hd__buf_2
Xwr4 wr4_src 0 0 vdd vdd wr4 sky130_fd_sc_hd__buf_2
Xwr_rest wr_rest_src 0 0 vdd vdd wr_rest sky130_fd_sc_hd__buf_4
Xclk clk_src 0 0 vdd vdd rd_clk sky130_fd_sc_hd__buf_2
Xmode mode_src 0 0 vdd vdd read_mode sky130_fd_sc_hd__buf_2
Xptr1 ptr1_src 0 0 vdd vdd ptr1 sky130_fd_sc_hd__buf_2
Xptr2 ptr2_src 0 0 vdd vdd ptr2 sky130_fd_sc_hd__buf_2
Xptr3 ptr3_src 0 0 vdd vdd ptr3 sky130_fd_sc_hd__buf_2
Xptr4 ptr4_src 0 0 vdd vdd ptr4 sky130_fd_sc_hd__buf_2
Xptr_rest 0 0 0 vdd vdd ptr_rest sky130_fd_sc_hd__buf_4

* place the array and the amplifier
Xarray vin vc aout rbus wr1 wr2 wr3 wr4 wr_rest wr_rest wr_rest wr_rest wr_rest wr_rest wr_rest wr_rest
+ wr_rest wr_rest wr_rest wr_rest ptr1 ptr2 ptr3 ptr4 ptr_rest ptr_rest ptr_rest ptr_rest ptr_rest ptr_rest
+ ptr_rest ptr_rest ptr_rest ptr_rest ptr_rest ptr_rest rd_en read_mode vdd 0 sampling_array
Xamp vb rbus aout rd_clk read_mode rd_en ptr_clk ibias nbias vdd_amp 0 readout_amp
Ibias vdd_amp ibias 10u

* load with the next stages: output pin, pointer clock input, chain and detector mirrors
Cpin aout 0 2p
Xptr_load ptr_clk 0 0 vdd vdd ptr_seen sky130_fd_sc_hd__buf_1
XMchain vdd nbias 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMdetector vdd nbias 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* power the copies, with the sequence copy's amplifier on its own supply
Vdd vdd 0 {vdd}
Vdd_amp vdd_amp 0 {vdd}
Vhigh high 0 {vdd}

* sequence: cell 3 after cell 2, cell 4 after cell 3, 20 ns resets
Vvin_seq vin_src_seq 0 pwl(0 0.6 222n 0.6 222.1n 1.2 242n 1.2 242.1n 0.6 262n 0.6 262.1n 1.2 282n 1.2 282.1n 0.9)
Vwr1_seq wr1_src_seq 0 pwl(0 0 202n 0 202.1n {vdd} 220n {vdd} 220.1n 0)
Vwr2_seq wr2_src_seq 0 pwl(0 0 202n 0 202.1n {vdd} 240n {vdd} 240.1n 0)
Vwr3_seq wr3_src_seq 0 pwl(0 0 202n 0 202.1n {vdd} 260n {vdd} 260.1n 0)
Vwr4_seq wr4_src_seq 0 pwl(0 0 202n 0 202.1n {vdd} 280n {vdd} 280.1n 0)
Vwr_rest_seq wr_rest_src_seq 0 pwl(0 0 202n 0 202.1n {vdd} 300n {vdd} 300.1n 0)
Vclk_seq clk_src_seq 0 pwl(0 0 315n 0 315.1n {vdd} 500n {vdd} 500.1n 0 580n 0 580.1n {vdd} 780n {vdd} 780.1n
+ 0 860n 0 860.1n {vdd} 880n {vdd} 880.1n 0 960n 0 960.1n {vdd} 980n {vdd} 980.1n 0 1060n 0 1060.1n {vdd})
Vmode_seq mode_src_seq 0 pwl(0 0 320n 0 320.1n {vdd})
Vptr1_seq ptr1_src_seq 0 pwl(0 0 325n 0 325.1n {vdd} 585n {vdd} 585.1n 0)
Vptr2_seq ptr2_src_seq 0 pwl(0 0 585n 0 585.1n {vdd} 865n {vdd} 865.1n 0)
Vptr3_seq ptr3_src_seq 0 pwl(0 0 865n 0 865.1n {vdd} 965n {vdd} 965.1n 0)
Vptr4_seq ptr4_src_seq 0 pwl(0 0 965n 0 965.1n {vdd} 1065n {vdd} 1065.1n 0)
Xseq vin_src_seq wr1_src_seq wr2_src_seq wr3_src_seq wr4_src_seq wr_rest_src_seq clk_src_seq
+ mode_src_seq ptr1_src_seq ptr2_src_seq ptr3_src_seq ptr4_src_seq aout_seq rd_clk_seq rd_en_seq
+ vdd_amp vdd rig

* reference for cell 3: a 200 ns reset before it, earlier events 180 ns sooner
Vvin_ref3 vin_src_ref3 0 pwl(0 0.6 42n 0.6 42.1n 1.2 62n 1.2 62.1n 0.6 82n 0.6 82.1n 1.2 102n 1.2 102.1n 0.9)
Vwr1_ref3 wr1_src_ref3 0 pwl(0 0 22n 0 22.1n {vdd} 40n {vdd} 40.1n 0)
Vwr2_ref3 wr2_src_ref3 0 pwl(0 0 22n 0 22.1n {vdd} 60n {vdd} 60.1n 0)
Vwr3_ref3 wr3_src_ref3 0 pwl(0 0 22n 0 22.1n {vdd} 80n {vdd} 80.1n 0)
Vwr4_ref3 wr4_src_ref3 0 pwl(0 0 22n 0 22.1n {vdd} 100n {vdd} 100.1n 0)
Vwr_rest_ref3 wr_rest_src_ref3 0 pwl(0 0 22n 0 22.1n {vdd} 120n {vdd} 120.1n 0)
Vclk_ref3 clk_src_ref3 0 pwl(0 0 135n 0 135.1n {vdd} 320n {vdd} 320.1n 0 400n 0 400.1n {vdd} 600n
+ {vdd} 600.1n 0 680n 0 680.1n {vdd} 880n {vdd} 880.1n 0 960n 0 960.1n {vdd} 980n {vdd} 980.1n 0 1060n 0
+ 1060.1n {vdd})
Vmode_ref3 mode_src_ref3 0 pwl(0 0 140n 0 140.1n {vdd})
Vptr1_ref3 ptr1_src_ref3 0 pwl(0 0 145n 0 145.1n {vdd} 405n {vdd} 405.1n 0)
Vptr2_ref3 ptr2_src_ref3 0 pwl(0 0 405n 0 405.1n {vdd} 685n {vdd} 685.1n 0)
Vptr3_ref3 ptr3_src_ref3 0 pwl(0 0 685n 0 685.1n {vdd} 965n {vdd} 965.1n 0)
Vptr4_ref3 ptr4_src_ref3 0 pwl(0 0 965n 0 965.1n {vdd} 1065n {vdd} 1065.1n 0)
Xref3 vin_src_ref3 wr1_src_ref3 wr2_src_ref3 wr3_src_ref3 wr4_src_ref3 wr_rest_src_ref3 clk_src_ref3
+ mode_src_ref3 ptr1_src_ref3 ptr2_src_ref3 ptr3_src_ref3 ptr4_src_ref3 aout_ref3 rd_clk_ref3 rd_en_ref3
+ vdd vdd rig

* reference for cell 4: a 200 ns reset before it, earlier events 180 ns sooner
Vvin_ref4 vin_src_ref4 0 pwl(0 0.6 42n 0.6 42.1n 1.2 62n 1.2 62.1n 0.6 82n 0.6 82.1n 1.2 102n 1.2 102.1n 0.9)
Vwr1_ref4 wr1_src_ref4 0 pwl(0 0 22n 0 22.1n {vdd} 40n {vdd} 40.1n 0)
Vwr2_ref4 wr2_src_ref4 0 pwl(0 0 22n 0 22.1n {vdd} 60n {vdd} 60.1n 0)
Vwr3_ref4 wr3_src_ref4 0 pwl(0 0 22n 0 22.1n {vdd} 80n {vdd} 80.1n 0)
Vwr4_ref4 wr4_src_ref4 0 pwl(0 0 22n 0 22.1n {vdd} 100n {vdd} 100.1n 0)
Vwr_rest_ref4 wr_rest_src_ref4 0 pwl(0 0 22n 0 22.1n {vdd} 120n {vdd} 120.1n 0)
Vclk_ref4 clk_src_ref4 0 pwl(0 0 135n 0 135.1n {vdd} 320n {vdd} 320.1n 0 400n 0 400.1n {vdd} 600n
+ {vdd} 600.1n 0 680n 0 680.1n {vdd} 700n {vdd} 700.1n 0 780n 0 780.1n {vdd} 980n {vdd} 980.1n 0 1060n 0
+ 1060.1n {vdd})
Vmode_ref4 mode_src_ref4 0 pwl(0 0 140n 0 140.1n {vdd})
Vptr1_ref4 ptr1_src_ref4 0 pwl(0 0 145n 0 145.1n {vdd} 405n {vdd} 405.1n 0)
Vptr2_ref4 ptr2_src_ref4 0 pwl(0 0 405n 0 405.1n {vdd} 685n {vdd} 685.1n 0)
Vptr3_ref4 ptr3_src_ref4 0 pwl(0 0 685n 0 685.1n {vdd} 785n {vdd} 785.1n 0)
Vptr4_ref4 ptr4_src_ref4 0 pwl(0 0 785n 0 785.1n {vdd} 1065n {vdd} 1065.1n 0)
Xref4 vin_src_ref4 wr1_src_ref4 wr2_src_ref4 wr3_src_ref4 wr4_src_ref4 wr_rest_src_ref4 clk_src_ref4
+ mode_src_ref4 ptr1_src_ref4 ptr2_src_ref4 ptr3_src_ref4 ptr4_src_ref4 aout_ref4 rd_clk_ref4 rd_en_ref4
+ vdd vdd rig

* KLU with a tight reltol and trtol, and edges timed by the truncation error control. Against
* the default tolerances with a fixed 100 ps step, this moved the long-reset references by 12 mV
* and ran in half the time; against the same tolerances with a 100 ps step, it left every
* reference within 0.2 mV and settle_ns unchanged (readout, tt, commit 3dd57bb).
.option klu reltol=1e-4 trtol=1

.control
set num_threads=1
save aout_seq rd_clk_seq rd_en_seq xseq.xamp.rst xseq.ptr_clk aout_ref3 rd_clk_ref3 aout_ref4 rd_clk_ref4 high i(Vdd_amp)
tran 100p 1070n 0 1n

* average the supply current of the amplifier leaf, bias included
let bad = 0
let current_write = 1
let current_read = 1
meas tran current_write avg i(Vdd_amp) from=303n to=314n
meas tran current_read avg i(Vdd_amp) from=860n to=1060n
if current_write >= 0
  let bad = 1
end
if current_read >= 0
  let bad = 1
end

* measure the non-overlap gap, rst falling to rd_en rising and rd_en falling to rst rising
let half = v(high)[0] / 2
let gap_ns = 1e3
foreach k 1 2 3 4
  let on_$k = -1
  let off_$k = -1
  meas tran on_$k trig v(xseq.xamp.rst) val=$&half fall=$k targ v(rd_en_seq) val=$&half rise=$k
  meas tran off_$k trig v(rd_en_seq) val=$&half fall=$k targ v(xseq.xamp.rst) val=$&half rise=$k
  if on_$k <= 0
    echo "error: rst to rd_en gap $k not found"
    let bad = 1
  end
  if off_$k <= 0
    echo "error: rd_en to rst gap $k not found"
    let bad = 1
  end
  if on_$k * 1e9 < gap_ns
    let gap_ns = on_$k * 1e9
  end
  if off_$k * 1e9 < gap_ns
    let gap_ns = off_$k * 1e9
  end
end

* check that the pointer clock rises after rd_en has fallen
* Its first edge comes before any read, so edge k + 1 follows the kth fall of rd_en.
let ptr_gap_ns = 1e3
foreach k 1 2 3 4
  let next = $k + 1
  let ptr_$k = -1
  meas tran ptr_$k trig v(rd_en_seq) val=$&half fall=$k targ v(xseq.ptr_clk) val=$&half rise=$&next
  if ptr_$k <= 0
    echo "error: pointer clock edge $k not found after rd_en fell"
    let bad = 1
  end
  if ptr_$k * 1e9 < ptr_gap_ns
    let ptr_gap_ns = ptr_$k * 1e9
  end
end

* write the waveforms for the settling script, sequence copy first
wrdata readout.txt v(aout_seq) v(rd_clk_seq) v(aout_ref3) v(rd_clk_ref3) v(aout_ref4) v(rd_clk_ref4)

if bad = 0
  let supply_write_ua = -current_write * 1e6
  let supply_read_ua = -current_read * 1e6
  echo "supply_write_ua = $&supply_write_ua"
  echo "supply_read_ua = $&supply_read_ua"
  echo "gap_ns = $&gap_ns"
  echo "ptr_gap_ns = $&ptr_gap_ns"
end
.endc

.end
