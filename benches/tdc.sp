TDC bench: code density over a fine sweep of the input lead

* One conversion every 2.5 ns (the 400 MHz window). Each window raises start and then stop,
* takes the codes 1.85 ns in and resets from 1.875 ns to 2.5 ns, as in a sub-lane. The lead
* falls from one window to the next, so a q left set by an incomplete reset shows as a wrong code.

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* DRIVERS
* A PWL through two kit inverters each; the second stands for the time amplifier's output inverter.
Vstart start_pwl 0 pwl(0 0 1n 0)
Vstop stop_pwl 0 pwl(0 0 1n 0)
Vrst rst_pwl 0 pwl(0 0 1n 0)
Xstart1 start_pwl start_b vdrv 0 bench_inverter_small
Xstart2 start_b start vdrv 0 bench_inverter
Xstop1 stop_pwl stop_b vdrv 0 bench_inverter_small
Xstop2 stop_b stop vdrv 0 bench_inverter
Xrst1 rst_pwl rst_b vdrv 0 bench_inverter_small
Xrst2 rst_b rst vdrv 0 bench_inverter

.subckt bench_inverter_small in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bench_inverter_small

.subckt bench_inverter in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bench_inverter

* DEVICE UNDER TEST
Xdut start stop rst q0 q1 q2 q3 q4 q5 q6 vdd 0 tdc

* LOADS
* Each q drives two open master latches of the ping-pong latch (5 fF) and the wire to them (2 fF).
Cq0 q0 0 7f
Cq1 q1 0 7f
Cq2 q2 0 7f
Cq3 q3 0 7f
Cq4 q4 0 7f
Cq5 q5 0 7f
Cq6 q6 0 7f

.control
let n = 201
let lead_last = 390p
let lead_step = 2p
let period = 2.5n
let first_window = 0.65n
let edge = 40p
let start_at = 0.35n
let inputs_fall_at = 1.93n
let rst_at = 1.875n
let supply = @vdd[dc]

* INPUT WAVEFORMS
* Window k runs from first_window + k period, so its codes fall on the period grid. The inputs
* fall 55 ps after rst rises, as the time amplifier's reset lags en. Falling at 1.9 ns, they
* once collapsed the time step at their own breakpoint.
let lead = vector(n)*0
let start_pwl = vector(8*n)*0
let stop_pwl = vector(8*n)*0
let rst_pwl = vector(8*n + 4)*0
let rst_pwl[0] = 0
let rst_pwl[1] = supply
let rst_pwl[2] = first_window
let rst_pwl[3] = supply
let k = 0
while k < n
  let w = first_window + k*period
  let lead[k] = lead_last - k*lead_step
  let rise = w + start_at
  let fall = w + inputs_fall_at
  let start_pwl[8*k] = rise
  let start_pwl[8*k + 2] = rise + edge
  let start_pwl[8*k + 3] = supply
  let start_pwl[8*k + 4] = fall
  let start_pwl[8*k + 5] = supply
  let start_pwl[8*k + 6] = fall + edge
  let stop_pwl[8*k] = rise + lead[k]
  let stop_pwl[8*k + 2] = rise + lead[k] + edge
  let stop_pwl[8*k + 3] = supply
  let stop_pwl[8*k + 4] = fall
  let stop_pwl[8*k + 5] = supply
  let stop_pwl[8*k + 6] = fall + edge
  let rst_pwl[8*k + 4] = w + edge
  let rst_pwl[8*k + 6] = w + rst_at
  let rst_pwl[8*k + 8] = w + rst_at + edge
  let rst_pwl[8*k + 9] = supply
  let rst_pwl[8*k + 10] = w + period
  let rst_pwl[8*k + 11] = supply
  let k = k + 1
end
alter @vstart[pwl] = start_pwl
alter @vstop[pwl] = stop_pwl
alter @vrst[pwl] = rst_pwl

* RUN
let stop_time = first_window + n*period
tran $&period $&stop_time 0 10p
* A transient that stopped early writes no codes, so the post script fails.
if time[length(time) - 1] < stop_time - 1p
  echo "the transient stopped early"
else
  meas tran supply_current avg i(vdd) from=$&first_window to=$&stop_time
  let energy_pj = -supply_current*supply*period*1e12
  echo "energy_pj = $&energy_pj"

  * CODES
  linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
  let q0 = v(q0)[1,n]
  let q1 = v(q1)[1,n]
  let q2 = v(q2)[1,n]
  let q3 = v(q3)[1,n]
  let q4 = v(q4)[1,n]
  let q5 = v(q5)[1,n]
  let q6 = v(q6)[1,n]
  let lead_ps = lead*1e12
  let vdd_v = q0*0 + supply
  setscale lead_ps
  set wr_singlescale
  set wr_vecnames
  wrdata tdc_codes.txt vdd_v q0 q1 q2 q3 q4 q5 q6
end
.endc
.end
