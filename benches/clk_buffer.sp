clk_rx_buffer: forwarded 800 MHz clock from the pad, duty cycle, delay and energy

.param swing = 0.27
.param clock_high = {vdd/2 + swing}
.param clock_low = {vdd/2 - swing}

* SUPPLIES
Vdd vdd 0 {vdd}
Vtt vtt 0 {vdd/2}
Vload vload 0 {vdd}
Vpad vpad 0 {vdd}

* FORWARDED CLOCK
* 540 mV pp behind 80 ohm gives about 300 mV pp at the terminated pad. The pad sits at vtt in the
* operating point and the clock starts at 1 ns, as in the lane.
Vclock source 0 pwl(0 {vdd/2} 1n {vdd/2} 1.05n {clock_high} 1.575n {clock_high} 1.675n {clock_low} 2.2n {clock_low} 2.3n {clock_high}) r=1.05n
Rsource source pad 80
Cbump pad 0 50f
Xpad pad vtt vref vpad 0 rx_pad

* BUFFER AND ITS LOAD
* clk_delay at mid code, then the divider's clock pin
Xbuffer pad clk vdd 0 clk_rx_buffer
Xdelay clk 0 0 0 0 0 vload delayed vload 0 clk_delay
Cdivider delayed 0 20f

.tran 10p 11.5n
.csparam supply = {vdd}

.control
run
let half = supply/2

* EDGES
* Second cycle after the clock starts, then a settled cycle. A high time that comes out negative
* belongs to the pulse before, so one period is added. A measure that fails leaves its vector as
* it was, so each time is preset to -1 and counted if it stays there. No figure is printed while
* one is missing.
let missing = 0
let t_rise_first = -1
let t_fall_first = -1
let t_rise = -1
let t_fall = -1
let t_rise_next = -1
let t_pad_rise = -1
let t_rise_divider = -1
let t_fall_divider = -1
let t_rise_divider_next = -1
let charge = 1
meas tran t_rise_first when v(clk)=half rise=1 td=2.2n
meas tran t_fall_first when v(clk)=half fall=1 td=2.2n
meas tran t_rise when v(clk)=half rise=1 td=8.45n
meas tran t_fall when v(clk)=half fall=1 td=8.45n
meas tran t_rise_next when v(clk)=half rise=2 td=8.45n
meas tran t_pad_rise when v(pad)=half rise=1 td=8.45n
meas tran t_rise_divider when v(delayed)=half rise=1 td=8.45n
meas tran t_fall_divider when v(delayed)=half fall=1 td=8.45n
meas tran t_rise_divider_next when v(delayed)=half rise=2 td=8.45n
meas tran pad_max max v(pad) from=5.75n to=10.75n
meas tran pad_min min v(pad) from=5.75n to=10.75n
meas tran charge integ i(Vdd) from=5.75n to=10.75n
meas tran bias find v(xbuffer.g) at=0.9n
let missing = missing + (t_rise_first lt 0) + (t_fall_first lt 0) + (t_rise lt 0) + (t_fall lt 0) + (t_rise_next lt 0)
let missing = missing + (t_pad_rise lt 0) + (t_rise_divider lt 0) + (t_fall_divider lt 0) + (t_rise_divider_next lt 0)
let missing = missing + (charge ge 0)

* RESULTS
let period = t_rise_next - t_rise
let high = t_fall - t_rise
if high < 0
  let high = high + period
end
let high_first = t_fall_first - t_rise_first
if high_first < 0
  let high_first = high_first + period
end
let period_divider = t_rise_divider_next - t_rise_divider
let high_divider = t_fall_divider - t_rise_divider
if high_divider < 0
  let high_divider = high_divider + period_divider
end
let duty_pct = high/period*100
let duty_pct_first = high_first/period*100
let duty_pct_divider = high_divider/period_divider*100
let delay_ps = (t_rise - t_pad_rise)*1e12
let energy_pj_per_cycle = -charge*supply/4*1e12
let bias_v = bias
let pad_swing_mv = (pad_max - pad_min)*1e3
echo missing_measures = $&missing
if missing = 0
  echo duty_pct = $&duty_pct
  echo duty_pct_first = $&duty_pct_first
  echo duty_pct_divider = $&duty_pct_divider
  echo delay_ps = $&delay_ps
  echo energy_pj_per_cycle = $&energy_pj_per_cycle
  echo bias_v = $&bias_v
  echo pad_swing_mv = $&pad_swing_mv
end
.endc

.end
