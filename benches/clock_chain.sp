clock chain: forwarded clock through rx_pad, clk_rx_buffer and clk_delay into the dividers and four timing generators

* Kit-MOS inverter inputs stand in for the next stages. Their supply is kept apart from
* vdd_chain so that energy_pj_per_bit counts the dividers and timing generators alone.
.subckt gate_load in vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* SUPPLIES
vchain vdd_chain 0 {vdd}
vpath vdd_path 0 {vdd}
vload vdd_load 0 {vdd}
vtt vtt 0 {vdd/2}

* FORWARDED CLOCK
* 800 MHz from 1 ns, 540 mV pp behind 80 ohm, about 300 mV pp at the terminated pad, as in the
* clk_buffer bench. The pad sits at vtt in the operating point.
.param swing = 0.27
vclock clock_source 0 pwl(0 {vdd/2} 1n {vdd/2} 1.05n {vdd/2+swing} 1.575n {vdd/2+swing} 1.675n {vdd/2-swing}
+ 2.2n {vdd/2-swing} 2.3n {vdd/2+swing}) r=1.05n
rclock clock_source pad_clk 80
cbump_clk pad_clk 0 50f
xpad_clk pad_clk vtt vref_clk vdd_path 0 rx_pad
cw_vref_clk vref_clk 0 2f

* CLOCK PATH
* The delay code is held at 32 (d5 high), the middle of the range. Every other code is
* measured by the clk_delay bench.
xbuffer pad_clk clk_buffered vdd_path 0 clk_rx_buffer
cw_clk_buffered clk_buffered 0 5f
rcode5 code5 vdd_path 1k
xdelay clk_buffered 0 0 0 0 0 code5 clk vdd_path 0 clk_delay
cw_clk clk 0 8f

* RESET
* Held until the edges that were in clk_delay when its code latch loaded the code have reached
* the divider (by about 6.3 ns at ss and code 32).
vrst rst_source 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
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

.save v(pad_clk) v(clk_buffered) v(clk) v(rst) v(p0) v(p1) v(p2) v(p3) v(clk200) v(clk100)
.save v(en0) v(en1) v(en2) v(en3) v(rst0) v(rst1) v(rst2) v(rst3) v(sel0) v(sel1) v(sel2) v(sel3)
.save v(clk_a0) v(clk_a1) v(clk_a2) v(clk_a3) v(clk_b0) v(clk_b1) v(clk_b2) v(clk_b3)
.save v(vdd_chain) i(vchain) i(vpath)

* A 10 ps largest step, as in the lane
.tran 10p 25.7n

.control
run
define larger(x, y) ((x gt y) * x + (x le y) * y)
define smaller(x, y) ((x lt y) * x + (x ge y) * y)
let half = v(vdd_chain)[0] / 2

* A measure that fails leaves its vector as it was, so each is preset to -1 and every time
* that stays negative, or level below -0.5 V, is counted. No figure is printed while one is missing.
let missing = 0

* RESET STATE
* At 2.5 ns the reset is still asserted: p0 = p1 = 0, p2 = p3 = 1, clk200 = clk100 = 0
let held_p0 = -1
let held_p1 = -1
let held_p2 = -1
let held_p3 = -1
let held_clk200 = -1
let held_clk100 = -1
meas tran held_p0 find v(p0) at=2.5n
meas tran held_p1 find v(p1) at=2.5n
meas tran held_p2 find v(p2) at=2.5n
meas tran held_p3 find v(p3) at=2.5n
meas tran held_clk200 find v(clk200) at=2.5n
meas tran held_clk100 find v(clk100) at=2.5n
let missing = missing + (held_p0 lt -0.5) + (held_p1 lt -0.5) + (held_p2 lt -0.5) + (held_p3 lt -0.5) + (held_clk200 lt -0.5) + (held_clk100 lt -0.5)
let reset_state_errors = (held_p0 gt half) + (held_p1 gt half) + (held_p2 lt half) + (held_p3 lt half) + (held_clk200 gt half) + (held_clk100 gt half)

* MEASUREMENT WINDOW
* Four windows of every sub-lane from 5 ns after the reset release, and three p0 periods
let ui = 625p
let t_begin = 13.1n
let t_end = 23.1n

* PHASE AND SAMPLING SPACING
let spacing_err = 0
let en_spacing_err = 0
let k = 1
repeat 3
  let tp0 = -1
  let tp1 = -1
  let tp2 = -1
  let tp3 = -1
  let tp4 = -1
  meas tran tp0 when v(p0)=$&half rise=$&k from=$&t_begin
  meas tran tp1 when v(p1)=$&half rise=1 from=$&tp0
  meas tran tp2 when v(p2)=$&half rise=1 from=$&tp1
  meas tran tp3 when v(p3)=$&half rise=1 from=$&tp2
  meas tran tp4 when v(p0)=$&half rise=1 from=$&tp3
  let missing = missing + (tp0 lt 0) + (tp1 lt 0) + (tp2 lt 0) + (tp3 lt 0) + (tp4 lt 0)
  let spacing_err = larger(spacing_err, larger(larger(abs(tp1 - tp0 - ui), abs(tp2 - tp1 - ui)), larger(abs(tp3 - tp2 - ui), abs(tp4 - tp3 - ui))))
  let te0 = -1
  let te1 = -1
  let te2 = -1
  let te3 = -1
  let te4 = -1
  meas tran te0 when v(en0)=$&half rise=$&k from=$&t_begin
  meas tran te1 when v(en1)=$&half rise=1 from=$&te0
  meas tran te2 when v(en2)=$&half rise=1 from=$&te1
  meas tran te3 when v(en3)=$&half rise=1 from=$&te2
  meas tran te4 when v(en0)=$&half rise=1 from=$&te3
  let missing = missing + (te0 lt 0) + (te1 lt 0) + (te2 lt 0) + (te3 lt 0) + (te4 lt 0)
  let en_spacing_err = larger(en_spacing_err, larger(larger(abs(te1 - te0 - ui), abs(te2 - te1 - ui)), larger(abs(te3 - te2 - ui), abs(te4 - te3 - ui))))
  let k = k + 1
end
let phase_spacing_err_ui = spacing_err / ui
let en_spacing_err_ui = en_spacing_err / ui

* DUTY CYCLES
* clk is the divider's clock input, after buffer and delay line. Its worst high time over the
* four periods of the window is taken, both ways.
let clk_duty_min = 100
let clk_duty_max = 0
let k = 1
repeat 4
  let cr1 = -1
  let cf1 = -1
  let cr2 = -1
  meas tran cr1 when v(clk)=$&half rise=$&k from=$&t_begin
  meas tran cf1 when v(clk)=$&half fall=1 from=$&cr1
  meas tran cr2 when v(clk)=$&half rise=1 from=$&cf1
  let missing = missing + (cr1 lt 0) + (cf1 lt 0) + (cr2 lt 0)
  let duty = 100 * (cf1 - cr1) / (cr2 - cr1)
  let clk_duty_min = smaller(clk_duty_min, duty)
  let clk_duty_max = larger(clk_duty_max, duty)
  let k = k + 1
end
let clk_duty_pct = clk_duty_min
if (clk_duty_max - 50) gt (50 - clk_duty_min)
  let clk_duty_pct = clk_duty_max
end
let tr1 = -1
let tf1 = -1
let tr2 = -1
meas tran tr1 when v(p0)=$&half rise=1 from=$&t_begin
meas tran tf1 when v(p0)=$&half fall=1 from=$&tr1
meas tran tr2 when v(p0)=$&half rise=1 from=$&tf1
let missing = missing + (tr1 lt 0) + (tf1 lt 0) + (tr2 lt 0)
let p0_duty_pct = 100 * (tf1 - tr1) / (tr2 - tr1)

* CAPTURE AND WORD CLOCK SKEW
let tw = -1
let tc = -1
meas tran tw when v(clk100)=$&half rise=1 from=$&t_begin
let t_search = tw - 1n
meas tran tc when v(clk200)=$&half rise=1 from=$&t_search
let missing = missing + (tw lt 0) + (tc lt 0)
let word_skew_ps = abs(tw - tc) / 1p

* BANK SELECT SET-UP
* clk200 and every sel_out move on a phase edge, one UI ahead of the next register's clock
let t_p0 = -1
let t_clk200 = -1
let t_p1 = -1
let t_sel0 = -1
let t_p2 = -1
let t_sel1 = -1
let t_p3 = -1
let t_sel2 = -1
let t_p0_next = -1
meas tran t_p0 when v(p0)=$&half rise=1 from=$&t_begin
meas tran t_clk200 when v(clk200)=$&half cross=1 from=$&t_p0
meas tran t_p1 when v(p1)=$&half rise=1 from=$&t_clk200
meas tran t_sel0 when v(sel0)=$&half cross=1 from=$&t_p1
meas tran t_p2 when v(p2)=$&half rise=1 from=$&t_sel0
meas tran t_sel1 when v(sel1)=$&half cross=1 from=$&t_p2
meas tran t_p3 when v(p3)=$&half rise=1 from=$&t_sel1
meas tran t_sel2 when v(sel2)=$&half cross=1 from=$&t_p3
meas tran t_p0_next when v(p0)=$&half rise=1 from=$&t_sel2
let missing = missing + (t_p0 lt 0) + (t_clk200 lt 0) + (t_p1 lt 0) + (t_sel0 lt 0) + (t_p2 lt 0)
let missing = missing + (t_sel1 lt 0) + (t_p3 lt 0) + (t_sel2 lt 0) + (t_p0_next lt 0)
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
  repeat 4
    let tb = -1
    let tbf = -1
    let tr = -1
    let trf = -1
    let te = -1
    let is_a = -1
    let word = -1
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
    let missing = missing + (tb lt 0) + (tbf lt 0) + (tr lt 0) + (trf lt 0) + (te lt 0) + (is_a lt -0.5) + (word lt -0.5)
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
* The search starts 5 ns into the window, because at ss a bank written irregularly just after
* the reset release (11.6 ns) still lies within 8 UI of the first clk200 edge of the window.
let capture_before = 1
let capture_after = 1
let t_capture = t_begin + 5n
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(clk200)=$&half rise=1 from=$&t_capture
meas tran t_fall when v(clk200)=$&half fall=1 from=$&t_rise
let missing = missing + (t_rise lt 0) + (t_fall lt 0)
let t_search_a = t_rise - 8 * ui
let t_search_b = t_fall - 8 * ui
let lane = 0
repeat 4
  let t_write = -1
  meas tran t_write when v(clk_a$&lane)=$&half rise=1 from=$&t_search_a
  let missing = missing + (t_write lt 0)
  let capture_before = smaller(capture_before, t_rise - t_write)
  let capture_after = smaller(capture_after, t_write + 8 * ui - t_rise)
  let t_write = -1
  meas tran t_write when v(clk_b$&lane)=$&half rise=1 from=$&t_search_b
  let missing = missing + (t_write lt 0)
  let capture_before = smaller(capture_before, t_fall - t_write)
  let capture_after = smaller(capture_after, t_write + 8 * ui - t_fall)
  let lane = lane + 1
end
let capture_before_ui = capture_before / ui
let capture_after_ui = capture_after / ui

* ENERGY
* One clk100 period. The clock path (pad clamp, buffer and delay line) is printed on its own.
let i_chain = 0
let i_path = 0
meas tran i_chain avg i(vchain) from=$&t_begin to=$&t_end
meas tran i_path avg i(vpath) from=$&t_begin to=$&t_end
let missing = missing + (i_chain ge 0) + (i_path ge 0)
let energy_pj_per_bit = -i_chain * 2 * half / 1.6e9 / 1p
let path_energy_pj_per_bit = -i_path * 2 * half / 1.6e9 / 1p

echo "missing_measures = $&missing"
if missing = 0
  echo "reset_state_errors = $&reset_state_errors"
  echo "phase_spacing_err_ui = $&phase_spacing_err_ui"
  echo "en_spacing_err_ui = $&en_spacing_err_ui"
  echo "clk_duty_pct = $&clk_duty_pct"
  echo "clk_duty_min_pct = $&clk_duty_min"
  echo "clk_duty_max_pct = $&clk_duty_max"
  echo "p0_duty_pct = $&p0_duty_pct"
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
  echo "path_energy_pj_per_bit = $&path_energy_pj_per_bit"
end
.endc

.end
