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
* Track 1 UI, convert 3 UI at 400 MHz, first rising edge near 0.625 ns. Each run
* measures the second conversion.
vclk_src clk_src 0 pulse({vdd} 0 0.605n 40p 40p 1.835n 2.5n)
xclk_p clk clk_src sup sup sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xclk_n clk clk_src 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* SLOTS
* Eight converters share the clock and the range. The control section sets each
* slot's input, trim, level shift and cal before every run.
vrange0 range0 0 0
vrange1 range1 0 0
vin0 in0 0 {vcm}
vin1 in1 0 {vcm}
vin2 in2 0 {vcm}
vin3 in3 0 {vcm}
vin4 in4 0 {vcm}
vin5 in5 0 {vcm}
vin6 in6 0 {vcm}
vin7 in7 0 {vcm}
vtrim0_0 trim0_0 0 0
vtrim0_1 trim0_1 0 0
vtrim0_2 trim0_2 0 0
vtrim0_3 trim0_3 0 0
vtrim0_4 trim0_4 0 {vdd}
vtrim1_0 trim1_0 0 0
vtrim1_1 trim1_1 0 0
vtrim1_2 trim1_2 0 0
vtrim1_3 trim1_3 0 0
vtrim1_4 trim1_4 0 {vdd}
vtrim2_0 trim2_0 0 0
vtrim2_1 trim2_1 0 0
vtrim2_2 trim2_2 0 0
vtrim2_3 trim2_3 0 0
vtrim2_4 trim2_4 0 {vdd}
vtrim3_0 trim3_0 0 0
vtrim3_1 trim3_1 0 0
vtrim3_2 trim3_2 0 0
vtrim3_3 trim3_3 0 0
vtrim3_4 trim3_4 0 {vdd}
vtrim4_0 trim4_0 0 0
vtrim4_1 trim4_1 0 0
vtrim4_2 trim4_2 0 0
vtrim4_3 trim4_3 0 0
vtrim4_4 trim4_4 0 {vdd}
vtrim5_0 trim5_0 0 0
vtrim5_1 trim5_1 0 0
vtrim5_2 trim5_2 0 0
vtrim5_3 trim5_3 0 0
vtrim5_4 trim5_4 0 {vdd}
vtrim6_0 trim6_0 0 0
vtrim6_1 trim6_1 0 0
vtrim6_2 trim6_2 0 0
vtrim6_3 trim6_3 0 0
vtrim6_4 trim6_4 0 {vdd}
vtrim7_0 trim7_0 0 0
vtrim7_1 trim7_1 0 0
vtrim7_2 trim7_2 0 0
vtrim7_3 trim7_3 0 0
vtrim7_4 trim7_4 0 {vdd}
vup0 up0 0 0
vup1 up1 0 0
vup2 up2 0 0
vup3 up3 0 0
vup4 up4 0 0
vup5 up5 0 0
vup6 up6 0 0
vup7 up7 0 0
vdn0 dn0 0 0
vdn1 dn1 0 0
vdn2 dn2 0 0
vdn3 dn3 0 0
vdn4 dn4 0 0
vdn5 dn5 0 0
vdn6 dn6 0 0
vdn7 dn7 0 0
vcal0 cal0 0 0
vcal1 cal1 0 0
vcal2 cal2 0 0
vcal3 cal3 0 0
vcal4 cal4 0 0
vcal5 cal5 0 0
vcal6 cal6 0 0
vcal7 cal7 0 0

* HISTORY SLOTS
* Slots 8 and 9 hold -200 and +200 mV through the first conversion and zero input from
* 1.5 ns, so that the measured conversion follows a conversion at the other input. They keep
* trim 16 and follow the shared range.
vprior8 in8 0 pwl(0 {vcm-0.2} 1.5n {vcm-0.2} 1.55n {vcm})
vprior9 in9 0 pwl(0 {vcm+0.2} 1.5n {vcm+0.2} 1.55n {vcm})
vlow low 0 0
vhigh high 0 {vdd}
* a quarter of the clock driver for a quarter of its load
xclk_history_p clk_history clk_src sup sup sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xclk_history_n clk_history clk_src 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CONVERTERS
* Slot 0 has a supply of its own for the energy.
xc0 in0 vtt clk cal0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 range0 range1 up0 dn0 start0 stop0 sup_dut sup 0 vtc_case
xc1 in1 vtt clk cal1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 range0 range1 up1 dn1 start1 stop1 sup sup 0 vtc_case
xc2 in2 vtt clk cal2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 range0 range1 up2 dn2 start2 stop2 sup sup 0 vtc_case
xc3 in3 vtt clk cal3 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 range0 range1 up3 dn3 start3 stop3 sup sup 0 vtc_case
xc4 in4 vtt clk cal4 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 range0 range1 up4 dn4 start4 stop4 sup sup 0 vtc_case
xc5 in5 vtt clk cal5 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 range0 range1 up5 dn5 start5 stop5 sup sup 0 vtc_case
xc6 in6 vtt clk cal6 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 range0 range1 up6 dn6 start6 stop6 sup sup 0 vtc_case
xc7 in7 vtt clk cal7 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4 range0 range1 up7 dn7 start7 stop7 sup sup 0 vtc_case
xc8 in8 vtt clk_history low low low low low high range0 range1 low low start8 stop8 sup sup 0 vtc_case
xc9 in9 vtt clk_history low low low low low high range0 range1 low low start9 stop9 sup sup 0 vtc_case

.options klu

.control
let supply = @vsup[dc]
let half = supply/2
let common = supply/2
let slots = 8

* CASES
* One case a slot and run: input in mV, trim, lvl_up, lvl_dn, cal. Pass 1 runs cases 0 to 5
* at each range, with -200 and +200 mV at trim 16 in the last two slots, and pass 2 runs
* cases 6 to 29 at the range kept.
compose case_input values 0 0 0 (-30) 30 (-60) 0 (-200) (-150) (-120) (-100) (-60) (-45) (-30) (-15) 15 30 45 60 100 120 150 200 0 0 120 0 (-120) 0 0
compose case_trim values 16 0 31 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 16 0 31
compose case_up values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0
compose case_dn values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0
compose case_cal values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0
let cases = length(case_input)
let case_lead = vector(cases)*0
let case_stop = vector(cases)*0
let range_lead = vector(32)*0
let range_stop = vector(32)*0
let range_edges = vector(32)*0
let case_edges = vector(cases)*0
let history_lead = vector(8)*0
let history_edges = vector(8)*0
let history_read = vector(4)*0
let history_shift = vector(4)*0
let t_clk_ps = 0
let energy = 0
let kick = 0
let vref_kick = 0
let clk_to_stop = 0
let clk_to_start_m200 = 0
let reset_time = 0

* PASS 1
* cases 0 to 5 at every range
compose pass_input values 0 0 0 (-30) 30 (-60) (-200) 200
let g = 0
while g < 4
  let level = supply*(g - 2*floor(g/2))
  alter vrange0 dc = $&level
  let level = supply*floor(g/2)
  alter vrange1 dc = $&level
  let k = 0
  while k < slots
    let level = common + pass_input[k]/1000
    alter vin{$&k} dc = $&level
    let value = case_trim[k]
    if k > 5
      let value = 16
    end
    let b = 0
    while b < 5
      let level = supply*(value - 2*floor(value/2))
      alter vtrim{$&k}_{$&b} dc = $&level
      let value = floor(value/2)
      let b = b + 1
    end
    let k = k + 1
  end
  tran 5p 4.5n
  let k = 0
  while k < slots
    * A failed meas leaves its vector as it was, so both are cleared first and a missing edge
    * reads as zero.
    let t_start = 0
    let t_stop = 0
    meas tran t_start when v(start{$&k})=$&half rise=2
    meas tran t_stop when v(stop{$&k})=$&half rise=2
    let range_lead[8*g + k] = (t_stop - t_start)*1e12
    let range_stop[8*g + k] = t_stop
    let range_edges[8*g + k] = (t_start gt 2.5e-9) & (t_stop gt 2.5e-9)
    let k = k + 1
  end
  let h = 0
  while h < 2
    let slot = slots + h
    let t_start = 0
    let t_stop = 0
    meas tran t_start when v(start{$&slot})=$&half rise=2
    meas tran t_stop when v(stop{$&slot})=$&half rise=2
    let history_lead[2*g + h] = (t_stop - t_start)*1e12
    let history_edges[2*g + h] = (t_start gt 2.5e-9) & (t_stop gt 2.5e-9)
    let h = h + 1
  end
  meas tran t_clk when v(clk)=$&half rise=2
  let t_clk_ps = t_clk
  destroy $curplot
  let g = g + 1
end

* RANGES
* The calibration keeps the range whose trim, found by the search, lies nearest 16 among the
* ranges whose trim is not at an end, the lower range on a tie. The search aims the lead at
* zero input at the chain's centre threshold, which moves with the corner (about 28 to 43 ps);
* 33 ps is taken here.
let kept = -1
let best_need = 99
let rising = 1
let monotonic_every_range = 1
compose range_order values 6 5 3 0 4 7
let g = 0
while g < 4
  let base = 8*g
  let rising_r = 1
  let n = 0
  while n < length(range_order)
    let slot = range_order[n]
    let rising_r = rising_r & range_edges[base + slot]
    if n > 0
      let lower = range_order[n - 1]
      let rising_r = rising_r & (range_lead[base + slot] gt range_lead[base + lower])
    end
    let n = n + 1
  end
  let monotonic_every_range = monotonic_every_range & rising_r
  let lead_r = range_lead[base]
  let gain_r = (range_lead[base + 4] - range_lead[base + 3])/60
  let per_code = (range_lead[base + 2] - range_lead[base + 1])/31
  let step_r = per_code/gain_r
  let low_r = (range_lead[base + 1] - lead_r)/gain_r
  let high_r = (range_lead[base + 2] - lead_r)/gain_r
  echo "lead_r{$&g}_ps = $&lead_r"
  echo "gain_r{$&g}_ps_per_mv = $&gain_r"
  echo "trim_step_r{$&g}_mv = $&step_r"
  echo "trim_lo_r{$&g}_mv = $&low_r"
  echo "trim_hi_r{$&g}_mv = $&high_r"
  echo "monotonic_r{$&g} = $&rising_r"
  if history_edges[2*g] & history_edges[2*g + 1] & (gain_r gt 0)
    let history_r = (history_lead[2*g + 1] - history_lead[2*g])/gain_r
    let history_read[g] = 1
    let history_shift[g] = history_r
    echo "history_r{$&g}_mv = $&history_r"
  end
  let need = (33 - lead_r)/per_code
  if (16 + need > 0.5) & (16 + need < 30.5) & (abs(need) < abs(best_need))
    let kept = g
    let best_need = need
  end
  if g > 0
    let rising = rising & (range_lead[base] lt range_lead[base - 8])
  end
  let g = g + 1
end
let range_found = kept ge 0
if kept lt 0
  let kept = 0
end
let range_kept = kept
let range_monotonic = rising
print range_kept range_found range_monotonic monotonic_every_range

* AT THE RANGE KEPT
let base = 8*kept
let lead_ps = range_lead[base]
let lead_c0 = range_lead[base + 1]
let lead_c31 = range_lead[base + 2]
let lead_m30 = range_lead[base + 3]
let lead_p30 = range_lead[base + 4]
let gain_ps_per_mv = (lead_p30 - lead_m30)/60
let gain = gain_ps_per_mv
let trim_step_ps = (lead_c31 - lead_c0)/31
let clk_to_stop_c31_ps = (range_stop[base + 2] - t_clk_ps)*1e12
print lead_ps gain_ps_per_mv trim_step_ps

* MEMORY OF THE INPUT BEFORE
* Equivalent input shift of a conversion at zero input after +200 mV against one after
* -200 mV, at the range kept. A missing edge or a gain that does not rise prints no figure.
if history_read[kept]
  let history_mv = history_shift[kept]
  print history_mv
else
  echo "vtc: a history slot has no edge or the gain does not rise, so history_mv is not printed"
end

* PASS 2
* cases 6 to 29 at the range kept, eight a run
let level = supply*(kept - 2*floor(kept/2))
alter vrange0 dc = $&level
let level = supply*floor(kept/2)
alter vrange1 dc = $&level
let first = 6
while first < cases
  let k = 0
  while k < slots
    let c = first + k
    let level = common + case_input[c]/1000
    alter vin{$&k} dc = $&level
    let value = case_trim[c]
    let b = 0
    while b < 5
      let level = supply*(value - 2*floor(value/2))
      alter vtrim{$&k}_{$&b} dc = $&level
      let value = floor(value/2)
      let b = b + 1
    end
    let level = supply*case_up[c]
    alter vup{$&k} dc = $&level
    let level = supply*case_dn[c]
    alter vdn{$&k} dc = $&level
    let level = supply*case_cal[c]
    alter vcal{$&k} dc = $&level
    let k = k + 1
  end
  tran 5p 6n
  let k = 0
  while k < slots
    let c = first + k
    let t_start = 0
    let t_stop = 0
    meas tran t_start when v(start{$&k})=$&half rise=2
    meas tran t_stop when v(stop{$&k})=$&half rise=2
    let case_lead[c] = (t_stop - t_start)*1e12
    let case_stop[c] = t_stop
    let case_edges[c] = (t_start gt 2.5e-9) & (t_stop gt 2.5e-9)
    let k = k + 1
  end

  * TIMING, KICK AND ENERGY
  * In the first run of pass 2, slot 0 holds zero input and slot 1 -200 mV. The clk pin is the
  * trigger, so the clock driver's own delay is excluded.
  if first = 6
    meas tran t_clk_to_start_m200 trig v(clk) val=$&half rise=2 targ v(start1) val=$&half rise=2
    let clk_to_start_m200 = t_clk_to_start_m200*1e12
    meas tran t_clk_to_stop trig v(clk) val=$&half rise=2 targ v(stop0) val=$&half rise=2
    meas tran t_reset_stop trig v(clk) val=$&half fall=2 targ v(stop0) val=$&half fall=2
    meas tran t_reset_start trig v(clk) val=$&half fall=2 targ v(start0) val=$&half fall=2
    meas tran v_pin_max max v(xc0.pin) from=2.5n to=5n
    meas tran v_pin_min min v(xc0.pin) from=2.5n to=5n
    meas tran v_ref_max max v(xc0.vref) from=2.5n to=5n
    meas tran v_ref_min min v(xc0.vref) from=2.5n to=5n
    meas tran q_vdd integ i(vdut) from=2.5n to=5n
    let clk_to_stop = t_clk_to_stop*1e12
    let reset_time = 1e12*(t_reset_stop + t_reset_start + abs(t_reset_stop - t_reset_start))/2
    let kick = (v_pin_max - v_pin_min)*1000
    let vref_kick = (v_ref_max - v_ref_min)*1000
    let energy = -q_vdd*supply*1e12
  end
  destroy $curplot
  let first = first + slots
end

* LEAD AND GAIN
let lead_m200_ps = case_lead[7]
let lead_m60_ps = case_lead[11]
let lead_0 = case_lead[6]
let lead_p60_ps = case_lead[18]
let lead_p200_ps = case_lead[22]
let gain_left_ps_per_mv = (lead_0 - lead_m60_ps)/60
let gain_right_ps_per_mv = (lead_p60_ps - lead_0)/60
* inputs from -200 to +200 mV in rising order
compose ordered values 7 8 9 10 11 12 13 14 6 15 16 17 18 19 20 21 22
let monotonic = case_edges[ordered[0]]
let n = 1
while n < length(ordered)
  let upper = ordered[n]
  let lower = ordered[n - 1]
  let monotonic = monotonic & case_edges[upper] & (case_lead[upper] gt case_lead[lower])
  let n = n + 1
end
print lead_m200_ps lead_m60_ps lead_0 lead_p60_ps lead_p200_ps gain_left_ps_per_mv gain_right_ps_per_mv monotonic

* INVERSE OF THE LEAD CURVE
* The input at which the lead at trim 16 equals the lead of a trim end or of a shifted
* conversion, interpolated between neighbouring inputs of the curve. A lead outside the curve
* leaves -999, and the figures that need it are not printed.
compose ordered_mv values (-200) (-150) (-120) (-100) (-60) (-45) (-30) (-15) 0 15 30 45 60 100 120 150 200
let targets = vector(4)
let targets[0] = case_lead[28]
let targets[1] = case_lead[29]
let targets[2] = case_lead[25]
let targets[3] = case_lead[27]
let inverse = vector(4)*0 - 999
let j = 0
while j < 4
  let n = 1
  while n < length(ordered)
    let upper = ordered[n]
    let lower = ordered[n - 1]
    let lead_low = case_lead[lower]
    let lead_high = case_lead[upper]
    let target = targets[j]
    if (inverse[j] eq -999) & (target ge lead_low) & (target le lead_high) & (lead_high gt lead_low)
      let inverse[j] = ordered_mv[n - 1] + (target - lead_low)*(ordered_mv[n] - ordered_mv[n - 1])/(lead_high - lead_low)
    end
    let n = n + 1
  end
  let j = j + 1
end

* TRIM AT THE RANGE KEPT
* Reach and step in input mV, from the inverse curve, so that the bend of the lead curve does
* not enter through a single gain figure.
if (inverse[0] ne -999) & (inverse[1] ne -999)
  let trim_lo_mv = inverse[0]
  let trim_hi_mv = inverse[1]
  let trim_step_mv = (trim_hi_mv - trim_lo_mv)/31
  print trim_step_mv trim_lo_mv trim_hi_mv
else
  echo "vtc: a trim end lies outside the lead curve, so the trim figures are not printed"
end

* LEVEL SHIFT AND CAL
* A reach is the input that reads as zero input without the shift. lvl_dn moves the held
* input, lvl_up the held reference, so a shifted conversion at -120 mV (lvl_dn) or +120 mV
* (lvl_up) sits on the unshifted curve at the input less (or plus) the shift.
let shift_up_ps = case_lead[24] - lead_0
let shift_dn_ps = case_lead[26] - lead_0
let shift_up_mv = shift_up_ps/gain
let shift_dn_mv = shift_dn_ps/gain
let shift_up_err_mv = (case_lead[25] - lead_0)/gain
let shift_dn_err_mv = (case_lead[27] - lead_0)/gain
let cal_err_mv = (case_lead[23] - lead_0)/gain
print shift_up_ps shift_dn_ps shift_up_mv shift_dn_mv shift_up_err_mv shift_dn_err_mv cal_err_mv
if inverse[2] ne -999
  let shift_up_reach_mv = 120 - inverse[2]
  print shift_up_reach_mv
else
  echo "vtc: the lvl_up conversion at +120 mV lies outside the lead curve"
end
if inverse[3] ne -999
  let shift_dn_reach_mv = -120 - inverse[3]
  print shift_dn_reach_mv
else
  echo "vtc: the lvl_dn conversion at -120 mV lies outside the lead curve"
end

* TIMING
let clk_to_stop_ps = clk_to_stop
let clk_to_start_m200_ps = clk_to_start_m200
let reset_ps = reset_time
print clk_to_stop_ps clk_to_stop_c31_ps clk_to_start_m200_ps reset_ps

* KICKBACK AND ENERGY
let kick_mv = kick
let vref_kick_mv = vref_kick
let energy_pj = energy
print kick_mv vref_kick_mv energy_pj
.endc

.end
