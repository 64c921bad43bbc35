clk_delay: delay against code at 800 MHz, instances in parallel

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

* INSTANCES
* A supply for each code. The 20 fF load is the divider's clock pin.
Vdd0 vdd0 0 {vdd}
Xdrive0 clock in0 vbench bench_driver
Xdelay0 in0 0 0 0 0 0 0 out0 vdd0 0 clk_delay
Cload0 out0 0 20f

Vdd1 vdd1 0 {vdd}
Xdrive1 clock in1 vbench bench_driver
Xdelay1 in1 vdd1 0 0 0 0 0 out1 vdd1 0 clk_delay
Cload1 out1 0 20f

Vdd31 vdd31 0 {vdd}
Xdrive31 clock in31 vbench bench_driver
Xdelay31 in31 vdd31 vdd31 vdd31 vdd31 vdd31 0 out31 vdd31 0 clk_delay
Cload31 out31 0 20f

Vdd32 vdd32 0 {vdd}
Xdrive32 clock in32 vbench bench_driver
Xdelay32 in32 0 0 0 0 0 vdd32 out32 vdd32 0 clk_delay
Cload32 out32 0 20f

Vdd33 vdd33 0 {vdd}
Xdrive33 clock in33 vbench bench_driver
Xdelay33 in33 vdd33 0 0 0 0 vdd33 out33 vdd33 0 clk_delay
Cload33 out33 0 20f

Vdd62 vdd62 0 {vdd}
Xdrive62 clock in62 vbench bench_driver
Xdelay62 in62 0 vdd62 vdd62 vdd62 vdd62 vdd62 out62 vdd62 0 clk_delay
Cload62 out62 0 20f

Vdd63 vdd63 0 {vdd}
Xdrive63 clock in63 vbench bench_driver
Xdelay63 in63 vdd63 vdd63 vdd63 vdd63 vdd63 vdd63 out63 vdd63 0 clk_delay
Cload63 out63 0 20f

.tran 10p 11.5n
.csparam supply = {vdd}

.control
run
let half = supply/2
let ui = 625p

* EDGES
* Rise 4 of the output answers rise 4 of the input even when the delay exceeds a period, because the line starts settled.
meas tran rise0 trig v(in0) val=half rise=4 targ v(out0) val=half rise=4
meas tran fall0 trig v(in0) val=half fall=4 targ v(out0) val=half fall=4
meas tran high0 trig v(out0) val=half rise=4 targ v(out0) val=half fall=4
meas tran inhigh0 trig v(in0) val=half rise=4 targ v(in0) val=half fall=4
meas tran rise1 trig v(in1) val=half rise=4 targ v(out1) val=half rise=4
meas tran fall1 trig v(in1) val=half fall=4 targ v(out1) val=half fall=4
meas tran high1 trig v(out1) val=half rise=4 targ v(out1) val=half fall=4
meas tran inhigh1 trig v(in1) val=half rise=4 targ v(in1) val=half fall=4
meas tran rise31 trig v(in31) val=half rise=4 targ v(out31) val=half rise=4
meas tran fall31 trig v(in31) val=half fall=4 targ v(out31) val=half fall=4
meas tran high31 trig v(out31) val=half rise=4 targ v(out31) val=half fall=4
meas tran inhigh31 trig v(in31) val=half rise=4 targ v(in31) val=half fall=4
meas tran rise32 trig v(in32) val=half rise=4 targ v(out32) val=half rise=4
meas tran fall32 trig v(in32) val=half fall=4 targ v(out32) val=half fall=4
meas tran high32 trig v(out32) val=half rise=4 targ v(out32) val=half fall=4
meas tran inhigh32 trig v(in32) val=half rise=4 targ v(in32) val=half fall=4
meas tran rise33 trig v(in33) val=half rise=4 targ v(out33) val=half rise=4
meas tran fall33 trig v(in33) val=half fall=4 targ v(out33) val=half fall=4
meas tran high33 trig v(out33) val=half rise=4 targ v(out33) val=half fall=4
meas tran inhigh33 trig v(in33) val=half rise=4 targ v(in33) val=half fall=4
meas tran rise62 trig v(in62) val=half rise=4 targ v(out62) val=half rise=4
meas tran fall62 trig v(in62) val=half fall=4 targ v(out62) val=half fall=4
meas tran high62 trig v(out62) val=half rise=4 targ v(out62) val=half fall=4
meas tran inhigh62 trig v(in62) val=half rise=4 targ v(in62) val=half fall=4
meas tran rise63 trig v(in63) val=half rise=4 targ v(out63) val=half rise=4
meas tran fall63 trig v(in63) val=half fall=4 targ v(out63) val=half fall=4
meas tran high63 trig v(out63) val=half rise=4 targ v(out63) val=half fall=4
meas tran inhigh63 trig v(in63) val=half rise=4 targ v(in63) val=half fall=4
meas tran charge integ i(Vdd32) from=6.05n to=11.05n

* RESULTS
let delay_ps_c0 = rise0*1e12
let delay_ps_c63 = rise63*1e12
let range_ui = (rise63-rise0)/ui
let max_step = 0
let min_step = 1
let step = rise1-rise0
if step > max_step
  let max_step = step
end
if step < min_step
  let min_step = step
end
let step = rise32-rise31
if step > max_step
  let max_step = step
end
if step < min_step
  let min_step = step
end
let step = rise33-rise32
if step > max_step
  let max_step = step
end
if step < min_step
  let min_step = step
end
let step = rise63-rise62
if step > max_step
  let max_step = step
end
if step < min_step
  let min_step = step
end
let step_ps_c31_c32 = (rise32-rise31)*1e12
let max_step_ui = max_step/ui
let min_step_ps = min_step*1e12
let duty_err = 0
let err = abs(high0-inhigh0)/1.25n*100
if err > duty_err
  let duty_err = err
end
let err = abs(high1-inhigh1)/1.25n*100
if err > duty_err
  let duty_err = err
end
let err = abs(high31-inhigh31)/1.25n*100
if err > duty_err
  let duty_err = err
end
let err = abs(high32-inhigh32)/1.25n*100
if err > duty_err
  let duty_err = err
end
let err = abs(high33-inhigh33)/1.25n*100
if err > duty_err
  let duty_err = err
end
let err = abs(high62-inhigh62)/1.25n*100
if err > duty_err
  let duty_err = err
end
let err = abs(high63-inhigh63)/1.25n*100
if err > duty_err
  let duty_err = err
end
let duty_pct = (50 + (high32-inhigh32)/1.25n*100)
let duty_err_pct = duty_err
let energy_pj_per_cycle = -charge*supply/4*1e12
echo delay_ps_c0 = $&delay_ps_c0
echo delay_ps_c63 = $&delay_ps_c63
echo range_ui = $&range_ui
echo max_step_ui = $&max_step_ui
echo step_ps_c31_c32 = $&step_ps_c31_c32
echo min_step_ps = $&min_step_ps
echo duty_pct = $&duty_pct
echo duty_err_pct = $&duty_err_pct
echo energy_pj_per_cycle = $&energy_pj_per_cycle
.endc

.end
