clock chain: quad divider, word divider and four timing generators at 800 MHz

* Kit-MOS inverter inputs stand in for the next stages. Their supply is kept apart from
* vdd_chain so that energy_pj_per_bit counts the clock chain alone.
.subckt gate_load in vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* SUPPLIES
vchain vdd_chain 0 {vdd}
vload vdd_load 0 {vdd}

* CLOCK AND RESET
* 800 MHz with 50 ps edges and 50 % duty through 200 ohm, as from the delay line's output stage
vclk clk_source 0 pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
rclk clk_source clk 200
vrst rst_source 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
rrst rst_source rst 1k

* DIVIDERS
xquad clk rst p0 p1 p2 p3 vdd_chain 0 quad_divider
xword p0 rst clk200 clk100 vdd_chain 0 word_divider

* TIMING GENERATORS
xtg0 p0 p1 clk200 en0 rst0 clk_a0 clk_b0 sel0 vdd_chain 0 timing_gen
xtg1 p1 p2 sel0 en1 rst1 clk_a1 clk_b1 sel1 vdd_chain 0 timing_gen
xtg2 p2 p3 sel1 en2 rst2 clk_a2 clk_b2 sel2 vdd_chain 0 timing_gen
xtg3 p3 p0 sel2 en3 rst3 clk_a3 clk_b3 sel3 vdd_chain 0 timing_gen

* LOADS
* Phase, clk200 and clk100 wires as in the receiver, capture clock inputs through the
* co-simulation bridges (10 fF), VTC clk plus time amplifier en (30 fF), TDC rst (30 fF)
* and seven flip-flop clock inverters on each bank clock. Sub-lane wires as in the sub-lane.
cw_p0 p0 0 20f
cw_p1 p1 0 20f
cw_p2 p2 0 20f
cw_p3 p3 0 20f
cw_clk200 clk200 0 10f
cw_clk100 clk100 0 5f
cbridge200 clk200 0 10f
cbridge100 clk100 0 10f
cw_sel3 sel3 0 4f
* Input capacitance from model/tables/inverter_delay.csv: 29 fF for en and rst, 11 fF
* for seven 0.42/0.84 inverters
.param en_wn=7.9 rst_wn=7.9 bank_wn=2.94
xlen0 en0 vdd_load 0 gate_load wn={en_wn} wp={2*en_wn}
xlen1 en1 vdd_load 0 gate_load wn={en_wn} wp={2*en_wn}
xlen2 en2 vdd_load 0 gate_load wn={en_wn} wp={2*en_wn}
xlen3 en3 vdd_load 0 gate_load wn={en_wn} wp={2*en_wn}
xlrst0 rst0 vdd_load 0 gate_load wn={rst_wn} wp={2*rst_wn}
xlrst1 rst1 vdd_load 0 gate_load wn={rst_wn} wp={2*rst_wn}
xlrst2 rst2 vdd_load 0 gate_load wn={rst_wn} wp={2*rst_wn}
xlrst3 rst3 vdd_load 0 gate_load wn={rst_wn} wp={2*rst_wn}
xlca0 clk_a0 vdd_load 0 gate_load wn={bank_wn} wp={2*bank_wn}
xlca1 clk_a1 vdd_load 0 gate_load wn={bank_wn} wp={2*bank_wn}
xlca2 clk_a2 vdd_load 0 gate_load wn={bank_wn} wp={2*bank_wn}
xlca3 clk_a3 vdd_load 0 gate_load wn={bank_wn} wp={2*bank_wn}
xlcb0 clk_b0 vdd_load 0 gate_load wn={bank_wn} wp={2*bank_wn}
xlcb1 clk_b1 vdd_load 0 gate_load wn={bank_wn} wp={2*bank_wn}
xlcb2 clk_b2 vdd_load 0 gate_load wn={bank_wn} wp={2*bank_wn}
xlcb3 clk_b3 vdd_load 0 gate_load wn={bank_wn} wp={2*bank_wn}
cw_en0 en0 0 6f
cw_en1 en1 0 6f
cw_en2 en2 0 6f
cw_en3 en3 0 6f
cw_rst0 rst0 0 8f
cw_rst1 rst1 0 8f
cw_rst2 rst2 0 8f
cw_rst3 rst3 0 8f
cw_clk_a0 clk_a0 0 6f
cw_clk_a1 clk_a1 0 6f
cw_clk_a2 clk_a2 0 6f
cw_clk_a3 clk_a3 0 6f
cw_clk_b0 clk_b0 0 6f
cw_clk_b1 clk_b1 0 6f
cw_clk_b2 clk_b2 0 6f
cw_clk_b3 clk_b3 0 6f
cw_sel0 sel0 0 4f
cw_sel1 sel1 0 4f
cw_sel2 sel2 0 4f

.tran 2p 31n

.control
run
define larger(x, y) ((x gt y) * x + (x le y) * y)
define smaller(x, y) ((x lt y) * x + (x ge y) * y)
let half = v(vdd_chain)[0] / 2

* RESET STATE
* At 2.5 ns the reset is still asserted: p0 = p1 = 0, p2 = p3 = 1, clk200 = clk100 = 0
meas tran held_p0 find v(p0) at=2.5n
meas tran held_p1 find v(p1) at=2.5n
meas tran held_p2 find v(p2) at=2.5n
meas tran held_p3 find v(p3) at=2.5n
meas tran held_clk200 find v(clk200) at=2.5n
meas tran held_clk100 find v(clk100) at=2.5n
let reset_state_errors = (held_p0 gt half) + (held_p1 gt half) + (held_p2 lt half) + (held_p3 lt half) + (held_clk200 gt half) + (held_clk100 gt half)

* MEASUREMENT WINDOW
* Eight windows of every sub-lane, 10 to 30 ns, well after the reset release at 3 ns
let ui = 625p
let t_begin = 10n
let t_end = 30n

* PHASE AND SAMPLING SPACING
let spacing_err = 0
let en_spacing_err = 0
let k = 1
repeat 7
  meas tran tp0 when v(p0)=$&half rise=$&k from=$&t_begin
  meas tran tp1 when v(p1)=$&half rise=1 from=$&tp0
  meas tran tp2 when v(p2)=$&half rise=1 from=$&tp1
  meas tran tp3 when v(p3)=$&half rise=1 from=$&tp2
  meas tran tp4 when v(p0)=$&half rise=1 from=$&tp3
  let spacing_err = larger(spacing_err, larger(larger(abs(tp1 - tp0 - ui), abs(tp2 - tp1 - ui)), larger(abs(tp3 - tp2 - ui), abs(tp4 - tp3 - ui))))
  meas tran te0 when v(en0)=$&half rise=$&k from=$&t_begin
  meas tran te1 when v(en1)=$&half rise=1 from=$&te0
  meas tran te2 when v(en2)=$&half rise=1 from=$&te1
  meas tran te3 when v(en3)=$&half rise=1 from=$&te2
  meas tran te4 when v(en0)=$&half rise=1 from=$&te3
  let en_spacing_err = larger(en_spacing_err, larger(larger(abs(te1 - te0 - ui), abs(te2 - te1 - ui)), larger(abs(te3 - te2 - ui), abs(te4 - te3 - ui))))
  let k = k + 1
end
let phase_spacing_err_ui = spacing_err / ui
let en_spacing_err_ui = en_spacing_err / ui

* DUTY CYCLES
meas tran tr1 when v(p0)=$&half rise=1 from=$&t_begin
meas tran tf1 when v(p0)=$&half fall=1 from=$&tr1
meas tran tr2 when v(p0)=$&half rise=1 from=$&tf1
let p0_duty_pct = 100 * (tf1 - tr1) / (tr2 - tr1)
meas tran cr1 when v(clk)=$&half rise=1 from=$&t_begin
meas tran cf1 when v(clk)=$&half fall=1 from=$&cr1
meas tran cr2 when v(clk)=$&half rise=1 from=$&cf1
let clk_duty_pct = 100 * (cf1 - cr1) / (cr2 - cr1)

* CAPTURE AND WORD CLOCK SKEW
let skew = 0
let k = 1
repeat 2
  meas tran tw when v(clk100)=$&half rise=$&k from=$&t_begin
  let t_search = tw - 1n
  meas tran tc when v(clk200)=$&half rise=1 from=$&t_search
  let skew = larger(skew, abs(tw - tc))
  let k = k + 1
end
let word_skew_ps = skew / 1p

* BANK SELECT SET-UP
* clk200 and every sel_out move on a phase edge, one UI ahead of the next register's clock
meas tran t_p0 when v(p0)=$&half rise=1 from=$&t_begin
meas tran t_clk200 when v(clk200)=$&half cross=1 from=$&t_p0
meas tran t_p1 when v(p1)=$&half rise=1 from=$&t_clk200
meas tran t_sel0 when v(sel0)=$&half cross=1 from=$&t_p1
meas tran t_p2 when v(p2)=$&half rise=1 from=$&t_sel0
meas tran t_sel1 when v(sel1)=$&half cross=1 from=$&t_p2
meas tran t_p3 when v(p3)=$&half rise=1 from=$&t_sel1
meas tran t_sel2 when v(sel2)=$&half cross=1 from=$&t_p3
meas tran t_p0_next when v(p0)=$&half rise=1 from=$&t_sel2
let word_delay_ps = (t_clk200 - t_p0) / 1p
let sel_setup = smaller(smaller(t_p1 - t_clk200, t_p2 - t_sel0), smaller(t_p3 - t_sel1, t_p0_next - t_sel2))
let sel_setup_ps = sel_setup / 1p

* HOLD MARGIN, PULSE WIDTHS AND BANK ORDER
* A bank pulse closes the conversion whose en edge comes 3 to 4 UI earlier. clk200 is sampled
* 0.75 UI after that edge, past the word divider's clock-to-output delay and ahead of the next
* p0 edge, and must be high for bank A and low for bank B. The time from the en edge that
* starts a conversion to the bank clock that takes it bounds the conversion time.
let bank_order_errors = 0
let bank_pulses = 0
let hold_min = 1
let rst_width_min = 1
let bank_width_min = 1
let window_min = 1
let lane = 0
repeat 4
  let bank_clock = v(clk_a$&lane) + v(clk_b$&lane)
  let lane_hold = 1
  let k = 1
  repeat 8
    meas tran tb when bank_clock=$&half rise=$&k from=$&t_begin
    meas tran tbf when bank_clock=$&half fall=1 from=$&tb
    meas tran tr when v(rst$&lane)=$&half rise=1 from=$&tb
    meas tran trf when v(rst$&lane)=$&half fall=1 from=$&tr
    let lane_hold = smaller(lane_hold, tr - tb)
    let rst_width_min = smaller(rst_width_min, trf - tr)
    let bank_width_min = smaller(bank_width_min, tbf - tb)
    let t_search = tb - 3.9 * ui
    meas tran te when v(en$&lane)=$&half rise=1 from=$&t_search
    let window_min = smaller(window_min, tb - te)
    let t_probe = tb + 50p
    meas tran is_a find v(clk_a$&lane) at=$&t_probe
    let t_start = te + 0.75 * ui
    meas tran word find v(clk200) at=$&t_start
    if (is_a gt half) ne (word gt half)
      let bank_order_errors = bank_order_errors + 1
    end
    let bank_pulses = bank_pulses + 1
    let k = k + 1
  end
  let hold_min = smaller(hold_min, lane_hold)
  let lane_hold_ps = lane_hold / 1p
  echo "hold_margin_ps_sublane$&lane = $&lane_hold_ps"
  let lane = lane + 1
end
let hold_margin_ps = hold_min / 1p
let rst_width_ps = rst_width_min / 1p
let bank_clock_width_ui = bank_width_min / ui
let bank_after_en_ps = window_min / 1p

* CAPTURE WINDOWS
* The logic takes the A banks on clk200 rising and the B banks on clk200 falling. For each
* capture edge, before any clock-tree latency, the last write of each bank lies this far
* before it and the next write this far after it (each bank is written every 8 UI).
let capture_before = 1
let capture_after = 1
let k = 1
repeat 2
  meas tran t_rise when v(clk200)=$&half rise=$&k from=$&t_begin
  meas tran t_fall when v(clk200)=$&half fall=1 from=$&t_rise
  let t_search_a = t_rise - 8 * ui
  let t_search_b = t_fall - 8 * ui
  let lane = 0
  repeat 4
    meas tran t_write when v(clk_a$&lane)=$&half rise=1 from=$&t_search_a
    let capture_before = smaller(capture_before, t_rise - t_write)
    let capture_after = smaller(capture_after, t_write + 8 * ui - t_rise)
    meas tran t_write when v(clk_b$&lane)=$&half rise=1 from=$&t_search_b
    let capture_before = smaller(capture_before, t_fall - t_write)
    let capture_after = smaller(capture_after, t_write + 8 * ui - t_fall)
    let lane = lane + 1
  end
  let k = k + 1
end
let capture_before_ui = capture_before / ui
let capture_after_ui = capture_after / ui

* ENERGY
meas tran i_chain avg i(vchain) from=$&t_begin to=$&t_end
let energy_pj_per_bit = -i_chain * 2 * half / 1.6e9 / 1p

echo "reset_state_errors = $&reset_state_errors"
echo "phase_spacing_err_ui = $&phase_spacing_err_ui"
echo "en_spacing_err_ui = $&en_spacing_err_ui"
echo "p0_duty_pct = $&p0_duty_pct"
echo "clk_duty_pct = $&clk_duty_pct"
echo "word_skew_ps = $&word_skew_ps"
echo "word_delay_ps = $&word_delay_ps"
echo "sel_setup_ps = $&sel_setup_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "rst_width_ps = $&rst_width_ps"
echo "bank_clock_width_ui = $&bank_clock_width_ui"
echo "bank_after_en_ps = $&bank_after_en_ps"
echo "capture_before_ui = $&capture_before_ui"
echo "capture_after_ui = $&capture_after_ui"
echo "bank_pulses = $&bank_pulses"
echo "bank_order_errors = $&bank_order_errors"
echo "energy_pj_per_bit = $&energy_pj_per_bit"
.endc

.end
