clk_delay: delay against code at 800 MHz, one run a code

* CLOCK
* The code latch is transparent in the operating point, so the line starts settled. The control
* block sets the number of pulses for each code.
Vclk clock 0 pulse(0 {vdd} 0.5n 60p 60p 565p 1.25n 8)
Vbench vbench 0 {vdd}

* CLOCK BUFFER STAND-IN
.subckt bench_driver a y vdd
XMp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn1 m a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMn2 y m 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends bench_driver

* LINE
* One instance, run once for each code, because every instance of a kit device holds its own copy of
* the model bins: seven lines side by side took 4.7 GB. The 20 fF load is the divider's clock pin.
Vline vline 0 {vdd}
Xdrive clock in vbench bench_driver
Xdelay in d0 d1 d2 d3 d4 d5 out vline 0 clk_delay
Cload out 0 20f

* CODE
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Rcode0 code0 d0 1k
Rcode1 code1 d1 1k
Rcode2 code2 d2 1k
Rcode3 code3 d3 1k
Rcode4 code4 d4 1k
Rcode5 code5 d5 1k

.save v(in) v(out) i(Vline)
.csparam supply = {vdd}

.control
let half = supply/2
let ui = 625p
let period = 1.25n

* RUNS
* The clock runs a few periods past the line's latency at ss and then stays low until every edge
* has left the line. At ss_125C_1v71 and code 63 the latency is about four periods and the first
* pulse is swallowed, so the output's rise k answers the input's rise k + 1, and an output edge
* can't be paired with an input edge by its number. The delay is taken from the last input edge
* to the last output edge instead, and the edges of each kind are counted on both sides. The last
* pulse sees the same history as the one before it, so the duty is read there and its change
* from that pulse is printed to show that it has settled. Each stop leaves 0.75 ns or more after
* the last output fall at ss. A measure that fails leaves its vector as the run before left it,
* so each is preset to -1 and counted if it stays there. No figure is printed while one is
* missing. The energy is taken over two periods after the line has filled at ss.
let missing = 0
compose codes values 0 1 31 32 33 62 63
compose pulses values 5 5 6 6 6 8 8
compose stops values 9.5n 9.5n 12n 12n 12n 16n 16n
let rise = codes * 0
let high = codes * 0
let change = codes * 0
let lost_start = codes * 0
let lost_full = codes * 0
let charge = 1
let n = 0
repeat 7
  let code = codes[n]
  let bit = 0
  repeat 6
    let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter Vcode$&bit dc = $&level
    let bit = bit + 1
  end
  let count = pulses[n]
  alter @Vclk[pulse] = [ 0 $&supply 0.5n 60p 60p 565p 1.25n $&count ]
  let stop = stops[n]
  tran 20p $&stop

  * EDGES
  * Edges are counted on the samples first, so that no measure looks for an edge that isn't there.
  let points = length(v(in))
  let in_high = v(in) gt half
  let out_high = v(out) gt half
  let in_up = in_high[1,points - 1] gt in_high[0,points - 2]
  let in_down = in_high[1,points - 1] lt in_high[0,points - 2]
  let out_up = out_high[1,points - 1] gt out_high[0,points - 2]
  let out_down = out_high[1,points - 1] lt out_high[0,points - 2]
  let in_rises = floor(length(in_up) * mean(in_up) + 0.5)
  let in_falls = floor(length(in_down) * mean(in_down) + 0.5)
  let out_rises = floor(length(out_up) * mean(out_up) + 0.5)
  let out_falls = floor(length(out_down) * mean(out_down) + 0.5)
  let in_rise = vector(10) * 0 - 1
  let in_fall = vector(10) * 0 - 1
  let out_rise = vector(10) * 0 - 1
  let out_fall = vector(10) * 0 - 1
  let k = 0
  repeat 10
    let edge = k + 1
    if edge le in_rises
      let t_in_rise = -1
      meas tran t_in_rise when v(in)=half rise=$&edge
      let in_rise[k] = t_in_rise
    end
    if edge le in_falls
      let t_in_fall = -1
      meas tran t_in_fall when v(in)=half fall=$&edge
      let in_fall[k] = t_in_fall
    end
    if edge le out_rises
      let t_out_rise = -1
      meas tran t_out_rise when v(out)=half rise=$&edge
      let out_rise[k] = t_out_rise
    end
    if edge le out_falls
      let t_out_fall = -1
      meas tran t_out_fall when v(out)=half fall=$&edge
      let out_fall[k] = t_out_fall
    end
    let k = k + 1
  end
  let found = floor(10 * mean(in_rise gt 0) + 0.5) + floor(10 * mean(in_fall gt 0) + 0.5)
  let found = found + floor(10 * mean(out_rise gt 0) + 0.5) + floor(10 * mean(out_fall gt 0) + 0.5)
  let missing = missing + (found ne (in_rises + in_falls + out_rises + out_falls))
  let line_charge = 1
  meas tran line_charge integ i(Vline) from=4.8n to=7.3n
  let missing = missing + (in_rises ne count) + (in_falls ne count) + (line_charge ge 0)
  let missing = missing + (out_rises lt 2) + (out_falls lt 2)
  if code = 32
    let charge = line_charge
  end

  * LOST EDGES
  * An input edge launched before the first output edge of its kind enters a line that is not yet
  * full. Outputs are split between the two groups midway between their last and first launch,
  * shifted by the delay.
  let early_rise = 0
  let early_fall = 0
  if (in_rises = count) & (in_falls = count) & (out_rises ge 2) & (out_falls ge 2) & (found = 2 * count + out_rises + out_falls)
    let early_rise = floor(10 * mean((in_rise gt 0) & (in_rise le out_rise[0])) + 0.5)
    let early_fall = floor(10 * mean((in_fall gt 0) & (in_fall le out_fall[0])) + 0.5)
  end
  * an output edge ahead of every input edge
  let missing = missing + (early_rise lt 1) + (early_fall lt 1)
  if (early_rise ge 1) & (early_fall ge 1)
    let last = count - 1
    let delay_rise = out_rise[out_rises - 1] - in_rise[last]
    let delay_fall = out_fall[out_falls - 1] - in_fall[last]
    let split_rise = 1
    let split_fall = 1
    if early_rise lt count
      let split_rise = delay_rise + (in_rise[early_rise - 1] + in_rise[early_rise]) / 2
    end
    if early_fall lt count
      let split_fall = delay_fall + (in_fall[early_fall - 1] + in_fall[early_fall]) / 2
    end
    let before_rise = floor(10 * mean((out_rise gt 0) & (out_rise lt split_rise)) + 0.5)
    let before_fall = floor(10 * mean((out_fall gt 0) & (out_fall lt split_fall)) + 0.5)
    let lost_start[n] = abs(early_rise - before_rise) + abs(early_fall - before_fall)
    let lost_full[n] = abs(count - early_rise - out_rises + before_rise)
    let lost_full[n] = lost_full[n] + abs(count - early_fall - out_falls + before_fall)
    let rise[n] = delay_rise
    let high[n] = delay_fall - delay_rise
    let before_high = out_fall[out_falls - 2] - out_rise[out_rises - 2] - in_fall[last - 1] + in_rise[last - 1]
    let change[n] = (high[n] - before_high) / period * 100
  end
  let n = n + 1
end

* RESULTS
* Steps are taken at codes 0 to 1, 31 to 32, 32 to 33 and 62 to 63. The mean step over codes
* 1 to 31 and 33 to 62 bounds the largest step in those spans from below.
let range_ui = (rise[6] - rise[0]) / ui
let steps = vector(4)
let steps[0] = (rise[1] - rise[0]) / ui
let steps[1] = (rise[3] - rise[2]) / ui
let steps[2] = (rise[4] - rise[3]) / ui
let steps[3] = (rise[6] - rise[5]) / ui
let mean_low = (rise[2] - rise[1]) / 30 / ui
let mean_high = (rise[5] - rise[4]) / 29 / ui
let energy_pj_per_cycle = -charge*supply/2*1e12

echo "missing_measures = $&missing"
if missing = 0
  let n = 0
  repeat 7
    let code = codes[n]
    let delay = rise[n] / 1p
    let duty = 50 + high[n] / period * 100
    let duty_change = change[n]
    let start = lost_start[n]
    let full = lost_full[n]
    echo "delay_ps_c$&code = $&delay"
    echo "duty_pct = $&duty"
    echo "duty_change_pct = $&duty_change"
    echo "lost_edges_start = $&start"
    echo "lost_edges_full = $&full"
    let n = n + 1
  end
  echo "range_ui = $&range_ui"
  let n = 0
  repeat 4
    let step = steps[n]
    echo "step_ui = $&step"
    let n = n + 1
  end
  echo "mean_step_ui = $&mean_low"
  echo "mean_step_ui = $&mean_high"
  echo "energy_pj_per_cycle = $&energy_pj_per_cycle"
end
.endc

.end
