VTC bench: lead against input, trim, level shift, timing and energy

.param vcm={vdd/2}
.param rsource=50

* TIME AMPLIFIER INPUT EQUIVALENT
.subckt ta_load in vdd vss
xfast_p fast in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_n fast in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslow_p slow in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xslow_n slow in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ta_load

* ONE CONVERTER WITH PAD-LIKE SOURCES
* Both inputs see 50 ohm (the termination in parallel with the line) and
* the 150 fF of bump, pad and ESD.
.subckt vtc_case src ref clk cal t0 t1 t2 t3 t4 r0 r1 up dn start stop vdd vload vss
rin src pin {rsource}
cpin pin vss 150f
rref ref pref {rsource}
cpref pref vss 150f
xdut pin pref clk cal t0 t1 t2 t3 t4 r0 r1 up dn start stop vdd vss vtc
xload_start start vload vss ta_load
xload_stop stop vload vss ta_load
.ends vtc_case

* SUPPLIES AND REFERENCE
vsup sup 0 {vdd}
vdut sup_dut 0 {vdd}
vcm_src ref 0 {vcm}

* CLOCK
* Track 1 UI, convert 3 UI at 400 MHz, first rising edge near 0.625 ns.
vclk_src clk_src 0 pulse({vdd} 0 0.605n 40p 40p 1.835n 2.5n)
xclk_p clk clk_src sup sup sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xclk_n clk clk_src 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* INPUT SWEEP AT CODE 16
vin_m200 in_m200 0 {vcm-0.200}
vin_m150 in_m150 0 {vcm-0.150}
vin_m120 in_m120 0 {vcm-0.120}
vin_m100 in_m100 0 {vcm-0.100}
vin_m60 in_m60 0 {vcm-0.060}
vin_m45 in_m45 0 {vcm-0.045}
vin_m30 in_m30 0 {vcm-0.030}
vin_m15 in_m15 0 {vcm-0.015}
vin_0 in_0 0 {vcm}
vin_p15 in_p15 0 {vcm+0.015}
vin_p30 in_p30 0 {vcm+0.030}
vin_p45 in_p45 0 {vcm+0.045}
vin_p60 in_p60 0 {vcm+0.060}
vin_p100 in_p100 0 {vcm+0.100}
vin_p120 in_p120 0 {vcm+0.120}
vin_p150 in_p150 0 {vcm+0.150}
vin_p200 in_p200 0 {vcm+0.200}
xc_m200 in_m200 ref clk 0 0 0 0 0 sup 0 0 0 0 start_m200 stop_m200 sup sup 0 vtc_case
xc_m150 in_m150 ref clk 0 0 0 0 0 sup 0 0 0 0 start_m150 stop_m150 sup sup 0 vtc_case
xc_m120 in_m120 ref clk 0 0 0 0 0 sup 0 0 0 0 start_m120 stop_m120 sup sup 0 vtc_case
xc_m100 in_m100 ref clk 0 0 0 0 0 sup 0 0 0 0 start_m100 stop_m100 sup sup 0 vtc_case
xc_m60 in_m60 ref clk 0 0 0 0 0 sup 0 0 0 0 start_m60 stop_m60 sup sup 0 vtc_case
xc_m45 in_m45 ref clk 0 0 0 0 0 sup 0 0 0 0 start_m45 stop_m45 sup sup 0 vtc_case
xc_m30 in_m30 ref clk 0 0 0 0 0 sup 0 0 0 0 start_m30 stop_m30 sup sup 0 vtc_case
xc_m15 in_m15 ref clk 0 0 0 0 0 sup 0 0 0 0 start_m15 stop_m15 sup sup 0 vtc_case
xc_0 in_0 ref clk 0 0 0 0 0 sup 0 0 0 0 start_0 stop_0 sup_dut sup 0 vtc_case
xc_p15 in_p15 ref clk 0 0 0 0 0 sup 0 0 0 0 start_p15 stop_p15 sup sup 0 vtc_case
xc_p30 in_p30 ref clk 0 0 0 0 0 sup 0 0 0 0 start_p30 stop_p30 sup sup 0 vtc_case
xc_p45 in_p45 ref clk 0 0 0 0 0 sup 0 0 0 0 start_p45 stop_p45 sup sup 0 vtc_case
xc_p60 in_p60 ref clk 0 0 0 0 0 sup 0 0 0 0 start_p60 stop_p60 sup sup 0 vtc_case
xc_p100 in_p100 ref clk 0 0 0 0 0 sup 0 0 0 0 start_p100 stop_p100 sup sup 0 vtc_case
xc_p120 in_p120 ref clk 0 0 0 0 0 sup 0 0 0 0 start_p120 stop_p120 sup sup 0 vtc_case
xc_p150 in_p150 ref clk 0 0 0 0 0 sup 0 0 0 0 start_p150 stop_p150 sup sup 0 vtc_case
xc_p200 in_p200 ref clk 0 0 0 0 0 sup 0 0 0 0 start_p200 stop_p200 sup sup 0 vtc_case

* TRIM CODES AT ZERO INPUT
xc_c0 in_0 ref clk 0 0 0 0 0 0 0 0 0 0 start_c0 stop_c0 sup sup 0 vtc_case
xc_c15 in_0 ref clk 0 sup sup sup sup 0 0 0 0 0 start_c15 stop_c15 sup sup 0 vtc_case
xc_c17 in_0 ref clk 0 sup 0 0 0 sup 0 0 0 0 start_c17 stop_c17 sup sup 0 vtc_case
xc_c31 in_0 ref clk 0 sup sup sup sup sup 0 0 0 0 start_c31 stop_c31 sup sup 0 vtc_case

* LEVEL SHIFTS, CAL
xc_up0 in_0 ref clk 0 0 0 0 0 sup 0 0 sup 0 start_up0 stop_up0 sup sup 0 vtc_case
xc_up120 in_p120 ref clk 0 0 0 0 0 sup 0 0 sup 0 start_up120 stop_up120 sup sup 0 vtc_case
xc_dn0 in_0 ref clk 0 0 0 0 0 sup 0 0 0 sup start_dn0 stop_dn0 sup sup 0 vtc_case
xc_dn120 in_m120 ref clk 0 0 0 0 0 sup 0 0 0 sup start_dn120 stop_dn120 sup sup 0 vtc_case
xc_cal in_p60 ref clk sup 0 0 0 0 sup 0 0 0 0 start_cal stop_cal sup sup 0 vtc_case

* TRACKING
* The input steps from -150 to +150 mV with a 100 ps edge centred 0.31 ns
* before the second sampling edge.
vin_step in_step 0 pulse({vcm-0.15} {vcm+0.15} 2.7625n 100p 100p 2.4n 5n)
xc_step in_step ref clk 0 0 0 0 0 sup 0 0 0 0 start_step stop_step sup sup 0 vtc_case

.tran 1p 5.5n

.control
run
let half = v(sup)[0] / 2

* leads of conversion 2, stop minus start
foreach case m200 m150 m120 m100 m60 m45 m30 m15 0 p15 p30 p45 p60 p100 p120 p150 p200 c0 c15 c17 c31 up0 up120 dn0 dn120 cal step
  meas tran t_$case trig v(start_$case) val=$&half rise=2 targ v(stop_$case) val=$&half rise=2
  let lead_$case = t_$case * 1e12
end
print lead_m200 lead_m150 lead_m120 lead_m100 lead_m60 lead_m45 lead_m30 lead_m15 lead_0
print lead_p15 lead_p30 lead_p45 lead_p60 lead_p100 lead_p120 lead_p150 lead_p200

* LEAD AND GAIN
let lead_ps = lead_0
let lead_m60_ps = lead_m60
let lead_p60_ps = lead_p60
let lead_m200_ps = lead_m200
let lead_p200_ps = lead_p200
let gain_ps_per_mv = (lead_p30 - lead_m30) / 60
let gain = gain_ps_per_mv
let gain_left_ps_per_mv = (lead_0 - lead_m60) / 60
let gain_right_ps_per_mv = (lead_p60 - lead_0) / 60
let rising = (lead_m150 gt lead_m200) & (lead_m120 gt lead_m150) & (lead_m100 gt lead_m120) & (lead_m60 gt lead_m100)
let rising = rising & (lead_m45 gt lead_m60) & (lead_m30 gt lead_m45) & (lead_m15 gt lead_m30) & (lead_0 gt lead_m15)
let rising = rising & (lead_p15 gt lead_0) & (lead_p30 gt lead_p15) & (lead_p45 gt lead_p30) & (lead_p60 gt lead_p45)
let monotonic = rising & (lead_p100 gt lead_p60) & (lead_p120 gt lead_p100) & (lead_p150 gt lead_p120) & (lead_p200 gt lead_p150)
print lead_ps gain_ps_per_mv gain_left_ps_per_mv gain_right_ps_per_mv
print lead_m60_ps lead_p60_ps lead_m200_ps lead_p200_ps monotonic

* TRIM
let trim_step_ps = (lead_c31 - lead_c0) / 31
let trim_step_mv = trim_step_ps / gain
let trim_msb_step_ps = lead_0 - lead_c15
let trim_lsb_step_ps = lead_c17 - lead_0
let trim_lo_mv = (lead_c0 - lead_0) / gain
let trim_hi_mv = (lead_c31 - lead_0) / gain
print trim_step_ps trim_step_mv trim_msb_step_ps trim_lsb_step_ps trim_lo_mv trim_hi_mv

* LEVEL SHIFT AND CAL
* The error terms are the input, in mV, that a true 120 mV move of the
* reference would not leave: lead at +120 mV with lvl_up (-120 mV with
* lvl_dn) against the lead at zero input without a shift.
let shift_up_ps = lead_up0 - lead_0
let shift_dn_ps = lead_dn0 - lead_0
let shift_up_mv = shift_up_ps / gain
let shift_dn_mv = shift_dn_ps / gain
let shift_up_err_mv = (lead_up120 - lead_0) / gain
let shift_dn_err_mv = (lead_dn120 - lead_0) / gain
let cal_err_mv = (lead_cal - lead_0) / gain
print shift_up_ps shift_dn_ps shift_up_mv shift_dn_mv shift_up_err_mv shift_dn_err_mv cal_err_mv

* TIMING
* The clk pin is the trigger, so the clock driver's own delay is excluded.
meas tran t_clk_to_stop trig v(clk) val=$&half rise=2 targ v(stop_0) val=$&half rise=2
meas tran t_clk_to_stop_c31 trig v(clk) val=$&half rise=2 targ v(stop_c31) val=$&half rise=2
meas tran t_clk_to_start_m200 trig v(clk) val=$&half rise=2 targ v(start_m200) val=$&half rise=2
meas tran t_reset_stop trig v(clk) val=$&half fall=2 targ v(stop_0) val=$&half fall=2
meas tran t_reset_start trig v(clk) val=$&half fall=2 targ v(start_p200) val=$&half fall=2
let clk_to_stop_ps = t_clk_to_stop * 1e12
let clk_to_stop_c31_ps = t_clk_to_stop_c31 * 1e12
let clk_to_start_m200_ps = t_clk_to_start_m200 * 1e12
let reset_ps = 1e12 * (t_reset_stop + t_reset_start + abs(t_reset_stop - t_reset_start)) / 2
print clk_to_stop_ps clk_to_stop_c31_ps clk_to_start_m200_ps reset_ps

* TRACKING AND KICKBACK
let settle_err_ps = lead_step - lead_p150
let settle_err_mv = settle_err_ps / ((lead_p200 - lead_p120) / 80)
meas tran v_pin_max max v(xc_0.pin) from=2.5n to=5n
meas tran v_pin_min min v(xc_0.pin) from=2.5n to=5n
let kick_mv = (v_pin_max - v_pin_min) * 1000
print settle_err_ps settle_err_mv kick_mv

* ENERGY
meas tran q_vdd integ i(vdut) from=2.5n to=5n
let energy_pj = -q_vdd * v(sup)[0] * 1e12
print energy_pj
.endc

.end
