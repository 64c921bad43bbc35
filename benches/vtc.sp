VTC bench: lead against input, range, trim, level shift, timing and energy

.param vcm={vdd/2}
.param rsource=50

* TIME AMPLIFIER INPUT EQUIVALENT
.subckt ta_load in vdd vss
xfast_p fast in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_n fast in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslow_p slow in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xslow_n slow in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ta_load

* ONE CONVERTER
* The input sees 50 ohm (the termination in parallel with the line) and the
* 150 fF of bump, pad and ESD. The reference comes from vtt through an rx_pad
* of its own.
.subckt vtc_case src vtt clk cal t0 t1 t2 t3 t4 r0 r1 up dn start stop vdd vload vss
rin src pin {rsource}
cpin pin vss 150f
xpad vtt vtt vref vload vss rx_pad
xdut pin vref clk cal t0 t1 t2 t3 t4 r0 r1 up dn start stop vdd vss vtc
xload_start start vload vss ta_load
xload_stop stop vload vss ta_load
.ends vtc_case

* SUPPLIES
vsup sup 0 {vdd}
vdut sup_dut 0 {vdd}
vtt vtt 0 {vcm}

* CLOCK
* Track 1 UI, convert 3 UI at 400 MHz, first rising edge near 0.625 ns.
vclk_src clk_src 0 pulse({vdd} 0 0.605n 40p 40p 1.835n 2.5n)
xclk_p clk clk_src sup sup sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xclk_n clk clk_src 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* SETTINGS
* Converter 5g+s runs at range g in the first pass. Slot s holds zero input at
* trim 16, trim 0 and trim 31, then -30 and +30 mV at trim 16. The second pass
* moves every converter to the range kept and to the inputs and trims that
* the control script sets.
vrange0_0 range0_0 0 {0}
vrange0_1 range0_1 0 {0}
vrange1_0 range1_0 0 {vdd}
vrange1_1 range1_1 0 {0}
vrange2_0 range2_0 0 {0}
vrange2_1 range2_1 0 {vdd}
vrange3_0 range3_0 0 {vdd}
vrange3_1 range3_1 0 {vdd}
vtrim1_4 trim1_4 0 0
vtrim2_low trim2_low 0 {vdd}
vup up 0 0
vdn dn 0 0
vcal cal 0 0

* INPUTS
vin0 in0 0 {vcm}
vin1 in1 0 {vcm}
vin2 in2 0 {vcm}
vin3 in3 0 {vcm-0.03}
vin4 in4 0 {vcm+0.03}
vin5 in5 0 {vcm}
vin6 in6 0 {vcm}
vin7 in7 0 {vcm}
vin8 in8 0 {vcm-0.03}
vin9 in9 0 {vcm+0.03}
vin10 in10 0 {vcm}
vin11 in11 0 {vcm}
vin12 in12 0 {vcm}
vin13 in13 0 {vcm-0.03}
vin14 in14 0 {vcm+0.03}
vin15 in15 0 {vcm}
vin16 in16 0 {vcm}
vin17 in17 0 {vcm}
vin18 in18 0 {vcm-0.03}
vin19 in19 0 {vcm+0.03}
* The input steps from -150 to +150 mV with a 100 ps edge centred 0.31 ns
* before the second sampling edge.
vin_step in_step 0 pulse({vcm-0.15} {vcm+0.15} 2.7625n 100p 100p 2.4n 5n)

* CONVERTERS
xc0 in0 vtt clk 0 0 0 0 0 sup range0_0 range0_1 0 0 start0 stop0 sup sup 0 vtc_case
xc1 in1 vtt clk cal 0 0 0 0 trim1_4 range0_0 range0_1 0 0 start1 stop1 sup sup 0 vtc_case
xc2 in2 vtt clk 0 trim2_low trim2_low trim2_low trim2_low sup range0_0 range0_1 0 0 start2 stop2 sup sup 0 vtc_case
xc3 in3 vtt clk 0 0 0 0 0 sup range0_0 range0_1 0 0 start3 stop3 sup sup 0 vtc_case
xc4 in4 vtt clk 0 0 0 0 0 sup range0_0 range0_1 up 0 start4 stop4 sup sup 0 vtc_case
xc5 in5 vtt clk 0 0 0 0 0 sup range1_0 range1_1 0 0 start5 stop5 sup sup 0 vtc_case
xc6 in6 vtt clk 0 0 0 0 0 trim1_4 range1_0 range1_1 0 0 start6 stop6 sup sup 0 vtc_case
xc7 in7 vtt clk 0 trim2_low trim2_low trim2_low trim2_low sup range1_0 range1_1 0 0 start7 stop7 sup sup 0 vtc_case
xc8 in8 vtt clk 0 0 0 0 0 sup range1_0 range1_1 0 0 start8 stop8 sup sup 0 vtc_case
xc9 in9 vtt clk 0 0 0 0 0 sup range1_0 range1_1 up 0 start9 stop9 sup sup 0 vtc_case
xc10 in10 vtt clk 0 0 0 0 0 sup range2_0 range2_1 0 0 start10 stop10 sup sup 0 vtc_case
xc11 in11 vtt clk 0 0 0 0 0 trim1_4 range2_0 range2_1 0 0 start11 stop11 sup sup 0 vtc_case
xc12 in12 vtt clk 0 trim2_low trim2_low trim2_low trim2_low sup range2_0 range2_1 0 0 start12 stop12 sup sup 0 vtc_case
xc13 in13 vtt clk 0 0 0 0 0 sup range2_0 range2_1 0 0 start13 stop13 sup sup 0 vtc_case
xc14 in14 vtt clk 0 0 0 0 0 sup range2_0 range2_1 0 dn start14 stop14 sup sup 0 vtc_case
xc15 in15 vtt clk 0 0 0 0 0 sup range3_0 range3_1 0 0 start15 stop15 sup sup 0 vtc_case
xc16 in16 vtt clk 0 0 0 0 0 trim1_4 range3_0 range3_1 0 0 start16 stop16 sup_dut sup 0 vtc_case
xc17 in17 vtt clk 0 trim2_low trim2_low trim2_low trim2_low sup range3_0 range3_1 0 0 start17 stop17 sup sup 0 vtc_case
xc18 in18 vtt clk 0 0 0 0 0 sup range3_0 range3_1 0 0 start18 stop18 sup sup 0 vtc_case
xc19 in19 vtt clk 0 0 0 0 0 sup range3_0 range3_1 0 dn start19 stop19 sup sup 0 vtc_case
xc_step in_step vtt clk 0 0 0 0 0 sup range3_0 range3_1 0 0 start_step stop_step sup sup 0 vtc_case

.tran 1p 5.5n

.control
let supply = @vsup[dc]
let half = supply/2
let count = 20
let lead = vector(count)
let first = vector(count)
let stop_time = vector(count)
let kept = 0
let best_need = 0
let level_0 = 0
let level_1 = 0
let clk_to_stop_c31_ps = 0
let lead_ps = 0
let lead_m30 = 0
let lead_p30 = 0
let gain = 0

* PASS 1
* leads of conversion 2, stop minus start
run
let i = 0
while i < count
  set start = "start{$&i}"
  set stop = "stop{$&i}"
  meas tran t_start when v($start)=$&half rise=2
  meas tran t_stop when v($stop)=$&half rise=2
  let first[i] = (t_stop - t_start)*1e12
  let stop_time[i] = t_stop
  let i = i + 1
end
meas tran t_clk when v(clk)=$&half rise=2

* RANGES
* Each range at zero input. The calibration keeps the range that needs the
* trim nearest 16 to bring the lead to the chain's centre threshold. That
* threshold moves with the corner (about 28 to 43 ps); 33 ps is taken here, so
* the range reported can be one below the conversion bench's.
let rising = 1
let g = 0
while g < 4
  let base = 5*g
  let lead_r = first[base]
  let gain_r = (first[base + 4] - first[base + 3])/60
  let step_r = (first[base + 2] - first[base + 1])/31/gain_r
  let low_r = (first[base + 1] - first[base])/gain_r
  let high_r = (first[base + 2] - first[base])/gain_r
  echo "lead_r{$&g}_ps = $&lead_r"
  echo "gain_r{$&g}_ps_per_mv = $&gain_r"
  echo "trim_step_r{$&g}_mv = $&step_r"
  echo "trim_lo_r{$&g}_mv = $&low_r"
  echo "trim_hi_r{$&g}_mv = $&high_r"
  let need = (33 - lead_r)/((first[base + 2] - first[base + 1])/31)
  if (g eq 0) | (abs(need) < abs(best_need))
    let kept[0] = g
    let best_need[0] = need
  end
  if g > 0
    let rising = rising & (first[base] gt first[base - 5]) & (first[base + 1] gt first[base - 4]) & (first[base + 2] gt first[base - 3])
  end
  let g = g + 1
end
let range_kept = kept
let range_monotonic = rising
print range_kept range_monotonic

* AT THE RANGE KEPT
let base = 5*kept
let lead_ps[0] = first[base]
let lead_m30[0] = first[base + 3]
let lead_p30[0] = first[base + 4]
let lead_c0 = first[base + 1]
let lead_c31 = first[base + 2]
let gain_ps_per_mv = (lead_p30 - lead_m30)/60
let gain[0] = gain_ps_per_mv
let trim_step_ps = (lead_c31 - lead_c0)/31
let trim_step_mv = trim_step_ps/gain
let trim_lo_mv = (lead_c0 - lead_ps)/gain
let trim_hi_mv = (lead_c31 - lead_ps)/gain
let clk_to_stop_c31_ps[0] = (stop_time[base + 2] - t_clk)*1e12
print lead_ps gain_ps_per_mv trim_step_ps trim_step_mv trim_lo_mv trim_hi_mv
destroy $curplot

* PASS 2
if kept gt 1
  let level_1 = supply
end
if (kept eq 1) | (kept eq 3)
  let level_0 = supply
end
alter vrange0_0 dc = $&level_0
alter vrange1_0 dc = $&level_0
alter vrange2_0 dc = $&level_0
alter vrange3_0 dc = $&level_0
alter vrange0_1 dc = $&level_1
alter vrange1_1 dc = $&level_1
alter vrange2_1 dc = $&level_1
alter vrange3_1 dc = $&level_1
alter vtrim1_4 dc = $&supply
alter vtrim2_low dc = 0
alter vup dc = $&supply
alter vdn dc = $&supply
alter vcal dc = $&supply
* input in mV of converters 0 to 19, with cal on converter 1, lvl_up on 4 and
* 9, lvl_dn on 14 and 19
compose inputs values (-200) 60 (-100) 15 0 (-120) (-150) (-45) 60 120 (-60) 150 45 120 0 (-15) 0 100 200 (-120)
let common = supply/2
let i = 0
while i < count
  let level = common + inputs[i]/1000
  alter vin{$&i} dc = $&level
  let i = i + 1
end
run
let i = 0
while i < count
  set start = "start{$&i}"
  set stop = "stop{$&i}"
  meas tran t_start when v($start)=$&half rise=2
  meas tran t_stop when v($stop)=$&half rise=2
  let lead[i] = (t_stop - t_start)*1e12
  let i = i + 1
end
meas tran t_start when v(start_step)=$&half rise=2
meas tran t_stop when v(stop_step)=$&half rise=2
let lead_step = (t_stop - t_start)*1e12

* LEAD AND GAIN
let lead_m200_ps = lead[0]
let lead_m150 = lead[6]
let lead_m120 = lead[5]
let lead_m100 = lead[2]
let lead_m60_ps = lead[10]
let lead_m45 = lead[7]
let lead_m15 = lead[15]
let lead_0 = lead[16]
let lead_p15 = lead[3]
let lead_p45 = lead[12]
let lead_p60_ps = lead[8]
let lead_p100 = lead[17]
let lead_p120 = lead[13]
let lead_p150 = lead[11]
let lead_p200_ps = lead[18]
let gain_left_ps_per_mv = (lead_0 - lead_m60_ps)/60
let gain_right_ps_per_mv = (lead_p60_ps - lead_0)/60
let rising = (lead_m150 gt lead_m200_ps) & (lead_m120 gt lead_m150) & (lead_m100 gt lead_m120) & (lead_m60_ps gt lead_m100)
let rising = rising & (lead_m45 gt lead_m60_ps) & (lead_m30 gt lead_m45) & (lead_m15 gt lead_m30) & (lead_0 gt lead_m15)
let rising = rising & (lead_p15 gt lead_0) & (lead_p30 gt lead_p15) & (lead_p45 gt lead_p30) & (lead_p60_ps gt lead_p45)
let monotonic = rising & (lead_p100 gt lead_p60_ps) & (lead_p120 gt lead_p100) & (lead_p150 gt lead_p120) & (lead_p200_ps gt lead_p150)
print lead_m200_ps lead_m60_ps lead_0 lead_p60_ps lead_p200_ps gain_left_ps_per_mv gain_right_ps_per_mv monotonic

* LEVEL SHIFT AND CAL
* The error terms are the input, in mV, that a true 120 mV move of the
* reference would not leave: lead at +120 mV with lvl_up (-120 mV with
* lvl_dn) against the lead at zero input without a shift.
let shift_up_ps = lead[4] - lead_ps
let shift_dn_ps = lead[14] - lead_ps
let shift_up_mv = shift_up_ps/gain
let shift_dn_mv = shift_dn_ps/gain
let shift_up_err_mv = (lead[9] - lead_ps)/gain
let shift_dn_err_mv = (lead[19] - lead_ps)/gain
let cal_err_mv = (lead[1] - lead_ps)/gain
print shift_up_ps shift_dn_ps shift_up_mv shift_dn_mv shift_up_err_mv shift_dn_err_mv cal_err_mv

* TIMING
* The clk pin is the trigger, so the clock driver's own delay is excluded.
meas tran t_clk_to_stop trig v(clk) val=$&half rise=2 targ v(stop16) val=$&half rise=2
meas tran t_clk_to_start_m200 trig v(clk) val=$&half rise=2 targ v(start0) val=$&half rise=2
meas tran t_reset_stop trig v(clk) val=$&half fall=2 targ v(stop16) val=$&half fall=2
meas tran t_reset_start trig v(clk) val=$&half fall=2 targ v(start18) val=$&half fall=2
let clk_to_stop_ps = t_clk_to_stop*1e12
let clk_to_start_m200_ps = t_clk_to_start_m200*1e12
let reset_ps = 1e12*(t_reset_stop + t_reset_start + abs(t_reset_stop - t_reset_start))/2
print clk_to_stop_ps clk_to_stop_c31_ps clk_to_start_m200_ps reset_ps

* TRACKING AND KICKBACK
let settle_err_ps = lead_step - lead_p150
let settle_err_mv = settle_err_ps/((lead_p200_ps - lead_p120)/80)
meas tran v_pin_max max v(xc16.pin) from=2.5n to=5n
meas tran v_pin_min min v(xc16.pin) from=2.5n to=5n
meas tran v_ref_max max v(xc16.vref) from=2.5n to=5n
meas tran v_ref_min min v(xc16.vref) from=2.5n to=5n
let kick_mv = (v_pin_max - v_pin_min)*1000
let vref_kick_mv = (v_ref_max - v_ref_min)*1000
print settle_err_ps settle_err_mv kick_mv vref_kick_mv

* ENERGY
meas tran q_vdd integ i(vdut) from=2.5n to=5n
let energy_pj = -q_vdd*supply*1e12
print energy_pj
.endc

.end
