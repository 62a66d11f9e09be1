* readout amplifier loop gain in reset and read

* The loop stays closed. The return ratio comes from the closed-loop response at the inverting
* input, T = H / (1 - H) with H = v(rbus) / v(vb), which holds because vb enters only at the
* non-inverting gate. Read cases get their DC point from a 1 PH inductor beside the cell, which
* is open above 1 kHz.

.subckt loop_rig vb rbus aout mode_src clk_src ptr_src vdd
* drive the references and the input through 50 ohm
Vvb_host vb_host 0 dc 0.6 ac 1
Rvb vb_host vb 50
Vvc_host vc_host 0 0.6
Rvc vc_host vc 50
Vin_host vin_host 0 0.6
Rvin vin_host vin 50

* drive the controls through kit buffers
Xmode mode_src 0 0 vdd vdd read_mode sky130_fd_sc_hd__buf_2
Xclk clk_src 0 0 vdd vdd rd_clk sky130_fd_sc_hd__buf_2
Xptr ptr_src 0 0 vdd vdd ptr1 sky130_fd_sc_hd__buf_2
Xidle 0 0 0 vdd vdd idle sky130_fd_sc_hd__buf_4

* place the array and the amplifier
Xarray vin vc aout rbus idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ ptr1 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle rd_en read_mode vdd 0 sampling_array
Xamp vb rbus aout rd_clk read_mode rd_en ptr_clk ibias nbias vdd 0 readout_amp
Ibias vdd ibias 10u

* load with the next stages: output pin, pointer clock input, chain and detector mirrors
Cpin aout 0 2p
Xptr_load ptr_clk 0 0 vdd vdd ptr_seen sky130_fd_sc_hd__buf_1
XMchain vdd nbias 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMdetector vdd nbias 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends

* power the rigs
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}

* hold write mode, a follower into 2 pF
Xwrite vb_w rbus_w aout_w 0 0 0 vdd loop_rig

* reset in read mode, into 2 pF and the top bus
Xreset vb_r rbus_r aout_r high high high vdd loop_rig

* read cell 1 with out at the ends of its range, 0.65 V and 1.28 V
* The range is the input range plus the largest pedestal seen, so the read loop is judged where
* its output stage has the least headroom.
Xread vb_a rbus_a aout_a high 0 high vdd loop_rig
Vshift_a aout_a shift_a 0.05
Ldc_a shift_a rbus_a 1e15
Xread_high vb_h rbus_h aout_h high 0 high vdd loop_rig
Vshift_h aout_h shift_h 0.68
Ldc_h shift_h rbus_h 1e15

.control
set num_threads=1
save vb_w rbus_w vb_r rbus_r vb_a rbus_a vb_h rbus_h aout_w aout_r aout_a aout_h
ac dec 40 10 2g

* compute the return ratio of each case
let t_write = (rbus_w / vb_w) / (1 - rbus_w / vb_w)
let t_reset = (rbus_r / vb_r) / (1 - rbus_r / vb_r)
let t_read = (rbus_a / vb_a) / (1 - rbus_a / vb_a)
let t_high = (rbus_h / vb_h) / (1 - rbus_h / vb_h)
let g_write = db(t_write)
let g_reset = db(t_reset)
let g_read = db(t_read)
let g_high = db(t_high)
let p_write = 180 + cph(t_write) * 180 / pi
let p_reset = 180 + cph(t_reset) * 180 / pi
let p_read = 180 + cph(t_read) * 180 / pi
let p_high = 180 + cph(t_high) * 180 / pi

* find crossover and margin, each checked before use
* Unwrapping can start on another branch, so whole turns are removed to put the phase at 1 MHz,
* well below crossover, between 0 and -180 degrees.
let bad = 0
foreach case write reset read high
  let x_$case = -1
  let m_$case = -1000
  meas ac x_$case when g_$case=0 fall=1
  if x_$case > 0
    meas ac m_$case find p_$case at=x_$case
  end
  if m_$case < -900
    echo "error: no crossover or margin in case $case"
    let bad = 1
  end
  let start_$case = -1000
  meas ac start_$case find p_$case at=1e6
  let turns = floor(start_$case / 360)
  let m_$case = m_$case - 360 * turns
  let start_$case = start_$case - 360 * turns
  if abs(start_$case - 100) > 100
    echo "error: phase of case $case at 1 MHz is off its branch"
    let bad = 1
  end
end
let a_write = -1000
meas ac a_write find g_write at=10
if a_write < -900
  let bad = 1
end

* read-mode amplifier gain at 1 kHz, output over input difference
* The write-mode figure is a follower's, whose input common mode moves with the output, so the
* first stage's common-mode rejection sets it. In read the common mode stays at vb. The read
* bus floats in read, so vb also reaches it through the pair's gates and tail, and the return
* ratio from H would read high there; the gain is therefore taken from the node voltages.
let d_read = db(aout_a / (vb_a - rbus_a))
let d_high = db(aout_h / (vb_h - rbus_h))
let amp_read = -1000
let amp_high = -1000
meas ac amp_read find d_read at=1e3
meas ac amp_high find d_high at=1e3
if (amp_read < -900) | (amp_high < -900)
  echo "error: no read-mode gain at 1 kHz"
  let bad = 1
end
let read_amp_gain_low_db = amp_read
let read_amp_gain_high_db = amp_high

* keep the worse of each pair
let crossover_reset_mhz = x_write / 1e6
let pm_reset_deg = m_write
if m_reset < m_write
  let crossover_reset_mhz = x_reset / 1e6
  let pm_reset_deg = m_reset
end
let crossover_read_mhz = x_read / 1e6
let pm_read_deg = m_read
if m_high < m_read
  let crossover_read_mhz = x_high / 1e6
  let pm_read_deg = m_high
end
let phase_margin_deg = pm_reset_deg
if pm_read_deg < pm_reset_deg
  let phase_margin_deg = pm_read_deg
end
let follower_loop_gain_db = a_write

if bad = 0
  echo "crossover_reset_mhz = $&crossover_reset_mhz"
  echo "pm_reset_deg = $&pm_reset_deg"
  echo "crossover_read_mhz = $&crossover_read_mhz"
  echo "pm_read_deg = $&pm_read_deg"
  echo "follower_loop_gain_db = $&follower_loop_gain_db"
  echo "read_amp_gain_low_db = $&read_amp_gain_low_db"
  echo "read_amp_gain_high_db = $&read_amp_gain_high_db"
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc

.end
