TDC bench: code density over a sweep of the input lead, then a bisection of each threshold

* One conversion every 2.5 ns (the 400 MHz window). Each window raises start and then stop, clocks
* one bank of the ping-pong latch 1.80 ns in and reads the arbiters 1.85 ns in. The inputs fall
* 1.93 ns in, and rst is high from 2.25 ns to 60 ps into the next window, the narrowest reset
* of a sub-lane (ss). Banks A and B take turns, and each bank is read one window after its
* clock. Within the sweep the lead falls from one window to the next, so a q left set by an
* incomplete reset shows as a wrong code.

Vdd vdd 0 {vdd}
Vbank vdd_bank 0 {vdd}
Vdrv vdrv 0 {vdd}

* DRIVERS
* A PWL through two kit inverters each; the second stands for the time amplifier's output
* inverter, or for the timing generator's bank clock and reset drivers.
Vstart start_pwl 0 pwl(0 0 1n 0)
Vstop stop_pwl 0 pwl(0 0 1n 0)
Vrst rst_pwl 0 pwl(0 0 1n 0)
Vclk_a clk_a_pwl 0 pwl(0 0 1n 0)
Vclk_b clk_b_pwl 0 pwl(0 0 1n 0)
Xstart1 start_pwl start_b vdrv 0 bench_inverter_small
Xstart2 start_b start vdrv 0 bench_inverter
Xstop1 stop_pwl stop_b vdrv 0 bench_inverter_small
Xstop2 stop_b stop vdrv 0 bench_inverter
Xrst1 rst_pwl rst_b vdrv 0 bench_inverter_small
Xrst2 rst_b rst vdrv 0 bench_inverter
Xclk_a1 clk_a_pwl clk_a_b vdrv 0 bench_inverter_small
Xclk_a2 clk_a_b clk_a vdrv 0 bench_clock_driver
Xclk_b1 clk_b_pwl clk_b_b vdrv 0 bench_inverter_small
Xclk_b2 clk_b_b clk_b vdrv 0 bench_clock_driver

.subckt bench_inverter_small in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bench_inverter_small

.subckt bench_inverter in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bench_inverter

.subckt bench_clock_driver in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends bench_clock_driver

* DEVICE UNDER TEST
Xdut start stop rst q0 q1 q2 q3 q4 q5 q6 vdd 0 tdc

* NEXT STAGE
* The ping-pong latch on its own supply, with the sub-lane's wire loads
Xbank q0 q1 q2 q3 q4 q5 q6 clk_a clk_b a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 vdd_bank 0 pingpong_latch
Cwire_q0 q0 0 2f
Cwire_q1 q1 0 2f
Cwire_q2 q2 0 2f
Cwire_q3 q3 0 2f
Cwire_q4 q4 0 2f
Cwire_q5 q5 0 2f
Cwire_q6 q6 0 2f
Cwire_clk_a clk_a 0 6f
Cwire_clk_b clk_b 0 6f

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)
.save v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6)
.save i(vdd)

.control
let stages = 7
let period = 2.5n
let first_window = 0.65n
let edge = 40p
let start_at = 0.35n
let bank_at = 1.8n
let rst_at = 2.25n
let rst_end = 60p
let inputs_fall_at = 1.93n
let supply = @vdd[dc]

* SWEEP AND BISECTION
* The sweep covers every corner's thresholds (30 to 370 ps) in 10 ps steps. Each threshold
* then lies between two leads 10 ps apart, and five runs of seven conversions, one for each
* stage, halve every such bracket down to 0.31 ps.
let coarse_n = 35
let coarse_step = 10p
let coarse_leads = (coarse_n - 1 - vector(coarse_n))*coarse_step + 30p
let tries = 5
let lo = vector(stages)*0
let hi = vector(stages)*0

let pass = 0
while pass <= tries
  if pass eq 0
    let leads = coarse_leads
  else
    let leads = (lo + hi)/2
  end
  let n = length(leads)

  * INPUT WAVEFORMS
  * Window k runs from first_window + k period, so the arbiters are read on the period grid
  * and each bank one period later.
  let start_pwl = vector(8*n)*0
  let stop_pwl = vector(8*n)*0
  let rst_pwl = vector(8*n + 4)*0
  let clk_a_pwl = vector(8*n + 2)*0
  let clk_b_pwl = vector(8*n + 2)*0
  let rst_pwl[1] = supply
  let rst_pwl[2] = first_window
  let rst_pwl[3] = supply
  let k = 0
  while k < n
    let w = first_window + k*period
    let rise = w + start_at
    let fall = w + inputs_fall_at
    let start_pwl[8*k] = rise
    let start_pwl[8*k + 2] = rise + edge
    let start_pwl[8*k + 3] = supply
    let start_pwl[8*k + 4] = fall
    let start_pwl[8*k + 5] = supply
    let start_pwl[8*k + 6] = fall + edge
    let stop_pwl[8*k] = rise + leads[k]
    let stop_pwl[8*k + 2] = rise + leads[k] + edge
    let stop_pwl[8*k + 3] = supply
    let stop_pwl[8*k + 4] = fall
    let stop_pwl[8*k + 5] = supply
    let stop_pwl[8*k + 6] = fall + edge
    let rst_pwl[8*k + 4] = w + rst_end + edge
    let rst_pwl[8*k + 6] = w + rst_at
    let rst_pwl[8*k + 8] = w + rst_at + edge
    let rst_pwl[8*k + 9] = supply
    let rst_pwl[8*k + 10] = w + period + rst_end
    let rst_pwl[8*k + 11] = supply
    let clk_a_pwl[8*k + 2] = w + bank_at
    let clk_a_pwl[8*k + 4] = w + bank_at + edge
    let clk_a_pwl[8*k + 6] = w + period
    let clk_a_pwl[8*k + 8] = w + period + edge
    let clk_b_pwl[8*k + 2] = w + bank_at
    let clk_b_pwl[8*k + 4] = w + bank_at + edge
    let clk_b_pwl[8*k + 6] = w + period
    let clk_b_pwl[8*k + 8] = w + period + edge
    if k - 2*floor(k/2) eq 0
      let clk_a_pwl[8*k + 5] = supply
      let clk_a_pwl[8*k + 7] = supply
    else
      let clk_b_pwl[8*k + 5] = supply
      let clk_b_pwl[8*k + 7] = supply
    end
    let k = k + 1
  end
  alter @vstart[pwl] = start_pwl
  alter @vstop[pwl] = stop_pwl
  alter @vrst[pwl] = rst_pwl
  alter @vclk_a[pwl] = clk_a_pwl
  alter @vclk_b[pwl] = clk_b_pwl

  * RUN
  let stop_time = first_window + (n + 1)*period
  tran $&period $&stop_time 0 10p
  * A transient that stopped early leaves its record short, so the post script fails.
  if time[length(time) - 1] < stop_time - 1p
    echo "the transient stopped early"
    let pass = tries + 1
  else
    if pass eq 0
      let measured_to = first_window + n*period
      meas tran supply_current avg i(vdd) from=$&first_window to=$&measured_to
      let energy_pj = -supply_current*supply*period*1e12
      echo "energy_pj = $&energy_pj"
    end

    * CODES
    * Arbiters at index k + 1, the bank that window k clocked at index k + 2
    linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6)
    let even = 1 - (vector(n) - 2*floor(vector(n)/2))
    let odd = 1 - even
    let q0 = v(q0)[1,n]
    let q1 = v(q1)[1,n]
    let q2 = v(q2)[1,n]
    let q3 = v(q3)[1,n]
    let q4 = v(q4)[1,n]
    let q5 = v(q5)[1,n]
    let q6 = v(q6)[1,n]
    let bank0 = even*v(a0)[2,n+1] + odd*v(b0)[2,n+1]
    let bank1 = even*v(a1)[2,n+1] + odd*v(b1)[2,n+1]
    let bank2 = even*v(a2)[2,n+1] + odd*v(b2)[2,n+1]
    let bank3 = even*v(a3)[2,n+1] + odd*v(b3)[2,n+1]
    let bank4 = even*v(a4)[2,n+1] + odd*v(b4)[2,n+1]
    let bank5 = even*v(a5)[2,n+1] + odd*v(b5)[2,n+1]
    let bank6 = even*v(a6)[2,n+1] + odd*v(b6)[2,n+1]
    let lead_ps = leads*1e12
    let vdd_v = q0*0 + supply
    setscale lead_ps
    set wr_singlescale
    if pass eq 0
      set wr_vecnames
      wrdata tdc_coarse.txt vdd_v q0 q1 q2 q3 q4 q5 q6 bank0 bank1 bank2 bank3 bank4 bank5 bank6

      * FIRST BRACKETS
      * From the highest lead read as 0 to the next lead of the sweep
      let lowest = coarse_leads[coarse_n - 1]
      let s = 0
      while s < stages
        set output = "q{$&s}"
        let zeros = mean($output lt supply/2)*length($output)
        let lo[s] = lowest + (zeros - 1)*coarse_step
        let hi[s] = lowest + zeros*coarse_step
        let s = s + 1
      end
    else
      let stage = vector(stages)
      if pass eq 1
        set wr_vecnames
        unset appendwrite
      else
        unset wr_vecnames
        set appendwrite
      end
      wrdata tdc_fine.txt stage vdd_v q0 q1 q2 q3 q4 q5 q6 bank0 bank1 bank2 bank3 bank4 bank5 bank6

      * HALVING
      * Conversion s is aimed at stage s.
      let own = vector(stages)
      let own[0] = q0[0]
      let own[1] = q1[1]
      let own[2] = q2[2]
      let own[3] = q3[3]
      let own[4] = q4[4]
      let own[5] = q5[5]
      let own[6] = q6[6]
      let s = 0
      while s < stages
        if own[s] > supply/2
          let hi[s] = leads[s]
        else
          let lo[s] = leads[s]
        end
        let s = s + 1
      end
    end
    destroy all
  end
  let pass = pass + 1
end
.endc
.end
