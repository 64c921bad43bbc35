clk_delay: delay against code at 800 MHz, one run a code

* CLOCK
* The code latch is transparent in the operating point, so the line starts settled.
Vclk clock 0 pulse(0 {vdd} 0.5n 60p 60p 565p 1.25n)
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

* EDGES
* Rise 4 of the output answers rise 4 of the input even when the delay exceeds a period, because
* the line starts settled. At ss and code 63 the delay is about five periods and the third edge
* is still 5 ps early. Each run stops 1.2 ns or more after the fall that it needs at ss (3.8 ns
* of delay at code 33, 6.3 ns at code 63). A 20 ps largest step moved the delay at code 63 and
* ss by 7 ps of 6.3 ns and the high time by 5 ps against 10 ps, and halves the run. A measure
* that fails leaves its vector as the run before left it, so each is preset to -1 and counted if
* it stays there. No figure is printed while one is missing. The energy is taken over four
* periods once the first edge has left the line at ss.
let missing = 0
compose codes values 0 1 31 32 33 62 63
compose stops values 10n 10n 10n 10n 10n 12.5n 12.5n
let rise = codes * 0
let high = codes * 0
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
  let stop = stops[n]
  tran 20p $&stop
  let d_rise = -1
  let out_high = -1
  let in_high = -1
  let line_charge = 1
  meas tran d_rise trig v(in) val=half rise=4 targ v(out) val=half rise=4
  meas tran out_high trig v(out) val=half rise=4 targ v(out) val=half fall=4
  meas tran in_high trig v(in) val=half rise=4 targ v(in) val=half fall=4
  meas tran line_charge integ i(Vline) from=4.8n to=9.8n
  let missing = missing + (d_rise lt 0) + (out_high lt 0) + (in_high lt 0) + (line_charge ge 0)
  let rise[n] = d_rise
  let high[n] = out_high - in_high
  if code = 32
    let charge = line_charge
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
let energy_pj_per_cycle = -charge*supply/4*1e12

echo "missing_measures = $&missing"
if missing = 0
  let n = 0
  repeat 7
    let code = codes[n]
    let delay = rise[n] / 1p
    let duty = 50 + high[n] / period * 100
    echo "delay_ps_c$&code = $&delay"
    echo "duty_pct = $&duty"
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
