Offset bench: range and trim search of one sub-lane, then its offset with and without trim

.param vcm = {vdd/2}
.param ui = 625p

* SUPPLIES
Vdd vdd 0 {vdd}
Vtt vtt 0 {vcm}
Vdrv vdrv 0 {vdd}

* BENCH CELLS
.subckt bench_inverter_small in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bench_inverter_small

.subckt bench_inverter in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter

.subckt bench_buffer in out vdd vss
Xfirst in mid vdd vss bench_inverter_small
Xsecond mid out vdd vss bench_inverter
.ends bench_buffer

* Clock inverters of one pingpong_latch bank and the D side of its seven flip-flops (pass gate
* and first inverter). The slaves and the capture stage behind them are left out, which moved
* the VTC lead by at most 0.04 ps. The capacitors stand in for the slave and feedback gates on
* each clock net.
.subckt bank_inputs d0 d1 d2 d3 d4 d5 d6 clk vdd vss
Xckb_n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xckb_p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
Xcki_n cki ckb vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xcki_p cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Cwire_ckb ckb vss 6f
Cwire_cki cki vss 6f
Cslave_ckb ckb vss 11f
Cslave_cki cki vss 11f
Xd0 d0 ckb cki vdd vss bank_input
Xd1 d1 ckb cki vdd vss bank_input
Xd2 d2 ckb cki vdd vss bank_input
Xd3 d3 ckb cki vdd vss bank_input
Xd4 d4 ckb cki vdd vss bank_input
Xd5 d5 ckb cki vdd vss bank_input
Xd6 d6 ckb cki vdd vss bank_input
.ends bank_inputs

.subckt bank_input d ckb cki vdd vss
Xtmn x ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtmp x cki d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ximn y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ximp y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bank_input

* DATA INPUT
* The line's 50 ohm into the pad. The control section sets the source so that the pad sits
* at the wanted input above vtt, using the divider that an operating point measures.
Vsource source 0 {vcm}
Rline source pad 50
Xpad pad vtt vref vdd 0 rx_pad

* PHASES
* Sub-lane 0 takes phase 0 and phase 1, 400 MHz, one UI apart, and its bank select follows
* the 200 MHz clock. Each phase drives two sub-lanes and 20 fF of wire in the receiver.
Vphase0 phase0_source 0 pulse(0 {vdd} 1n 50p 50p {2*ui-50p} {4*ui})
Vphase1 phase1_source 0 pulse(0 {vdd} {1n+ui} 50p 50p {2*ui-50p} {4*ui})
Vclk200 clk200_source 0 pulse(0 {vdd} 1n 50p 50p {4*ui-50p} {8*ui})
Xphase0 phase0_source phase0 vdrv 0 bench_buffer
Xphase1 phase1_source phase1 vdrv 0 bench_buffer
Xclk200 clk200_source clk200 vdrv 0 bench_buffer
Cphase0 phase0 0 27f
Cphase1 phase1 0 27f
Cclk200 clk200 0 10f

* CONTROLS
* Register outputs of the logic, set by the control section between conversions
Vcal cal_source 0 {vdd}
Vtrim0 trim0_source 0 0
Vtrim1 trim1_source 0 0
Vtrim2 trim2_source 0 0
Vtrim3 trim3_source 0 0
Vtrim4 trim4_source 0 0
Vrange0 range0_source 0 0
Vrange1 range1_source 0 0
Xcal cal_source cal vdrv 0 bench_buffer
Xtrim0 trim0_source trim0 vdrv 0 bench_buffer
Xtrim1 trim1_source trim1 vdrv 0 bench_buffer
Xtrim2 trim2_source trim2 vdrv 0 bench_buffer
Xtrim3 trim3_source trim3 vdrv 0 bench_buffer
Xtrim4 trim4_source trim4 vdrv 0 bench_buffer
Xrange0 range0_source range0 vdrv 0 bench_buffer
Xrange1 range1_source range1 vdrv 0 bench_buffer

* SUB-LANE
* As in the sub-lane cell, with its wire loads, and the bank inputs as the TDC's load
Xvtc pad vref en cal trim0 trim1 trim2 trim3 trim4 range0 range1 0 0 start stop vdd 0 vtc
Xta start stop en start_amp stop_amp vdd 0 time_amp
Xtdc start_amp stop_amp rst q0 q1 q2 q3 q4 q5 q6 vdd 0 tdc
Xtiming phase0 phase1 clk200 en rst clk_a clk_b sel_out vdd 0 timing_gen
Xbank_a q0 q1 q2 q3 q4 q5 q6 clk_a vdd 0 bank_inputs
Xbank_b q0 q1 q2 q3 q4 q5 q6 clk_b vdd 0 bank_inputs
Cwire_start start 0 2f
Cwire_stop stop 0 2f
Cwire_start_amp start_amp 0 3f
Cwire_stop_amp stop_amp 0 3f
Cwire_en en 0 6f
Cwire_rst rst 0 8f
Cwire_clk_a clk_a 0 6f
Cwire_clk_b clk_b 0 6f
Cwire_q0 q0 0 2f
Cwire_q1 q1 0 2f
Cwire_q2 q2 0 2f
Cwire_q3 q3 0 2f
Cwire_q4 q4 0 2f
Cwire_q5 q5 0 2f
Cwire_q6 q6 0 2f
Cwire_sel_out sel_out 0 4f
Csel_out sel_out 0 11f

* BANK CLOCK PROBE
* Unloaded. Both bank clocks are low whenever the controls change, so a breakpoint on their sum
* stops the run at the edge on which a bank takes the next code.
Bbank bank_clock 0 v = v(clk_a) + v(clk_b)

* At ff_n40C_1v89 the operating point can settle with every node of the sub-lane near mid-rail
* and 77 to 206 mA from vdd. The nodes that set the sub-lane's state start from their levels
* at time zero, and gmin stepping takes 200 steps, which together gave the right point.
.nodeset v(phase0)=0 v(phase1)=0 v(clk200)=0 v(en)=0 v(cal)={vdd}

.options klu bypass=1 gminsteps=200

.control
let ranges = 4
let resolution = 0.25m
let half_step = 0.12m
let period = 4*625p
let change = 1.8n
let window = 2n
let warmup = 2
let cal_settle = 2
let trim_settle = 1
let trimmed_centre = 3m
let first_width = 4m
let second_width = 2m
let sample_step = 1.5m
let trim_step = 2.7m
let golden = 0.618
let guided = 4
let guided_probes = 2
let most = 160
let supply = @vdd[dc]
let half = supply/2
let common = @vtt[dc]

* TDC STEP AND NOMINAL SLOPES
* Lead at the time amplifier's outputs: 27.7 ps a TDC code, about 6 ps a trim code and
* 2.4 ps/mV of input at tt. They only place the probes, and every figure still comes from
* codes.
let lsb = 27.7p
let per_trim = 6p
let per_volt = 2.4n

* INPUT DIVIDER
* The pad sits between the line's source and the termination, so the source moves further
* than the input. An operating point gives the ratio.
let level = common + 0.1
alter vsource dc = $&level
op
let ratio = (v(pad) - common)/0.1
set divider = "$&ratio"
destroy $curplot
alter vsource dc = $&common
alter vtrim4 dc = $&supply
save q0 q1 q2 q3 q4 q5 q6 en bank_clock vref start_amp stop_amp

* SAMPLING EDGE
* A 20 ps largest step moved the offsets by 2 mV against 10 and 5 ps, which agree within
* the bisection's resolution.
stop when time > 2n
tran 1n 1u 0 10p
let lost = 0
let sample = 0
while v(en)[sample] < half
  let sample = sample + 1
end
let first_edge = time[sample]
if first_edge < 0.5n
  echo "offset: en is high at time zero, so the operating point is not the sub-lane's own"
  let lost = 1
end

* CONVERSION RECORD
let probe_trims = vector($&most + 2)*0
let probe_ranges = vector($&most + 2)*0
let inputs = vector($&most + 2)*0
let tasks = vector($&most + 2)*0 - 1
let sampled = vector($&most + 2)*0 - 1

* TDC THRESHOLD
* The lead at which the code steps from 3 to 4, bracketed by every conversion so far. The
* lead and code of one conversion agree even while the sub-lane is still settling.
let zero_found = 0
let one_found = 0
let lead_zero = 0
let lead_one = 0
let mission_zero_found = 0
let mission_one_found = 0
let mission_lead_zero = 0
let mission_lead_one = 0
let recent_lead = 0
let recent_code = -1
let fitted_trim = per_trim
let fitted_volt = per_volt

* SEARCH STATE
* Two searches run at once, one on the even conversions (range 0, then 2) and one on the odd
* conversions (range 1, then 3). Each range is searched for the highest trim with a code
* under 4. Range 0 starts at trim 16, as in the logic, range 1 from the lead of the last
* warm-up conversion at its trim 16, and ranges 2 and 3 one and two range steps lower. The
* other probes go where the lead predicts the step. With a code that rises with the trim
* this gives the logic's result.
let trims = vector(4)*0
let ends = vector(4)*0
let stream_range = vector(2)
let stream_range[0] = 0
let stream_range[1] = 1
let stream_second = vector(2)
let stream_second[0] = 2
let stream_second[1] = 3
let stream_phase = vector(2)*0
let stream_low = vector(2)*0
let stream_high = vector(2)*0 + 32
let stream_count = vector(2)*0
let stream_trim = vector(2)*0
let stream_lead = vector(2)*0
let stream_previous_trim = vector(2)*0
let stream_previous_lead = vector(2)*0
let stream_busy = vector(2)*0 + 1

* OFFSET STATE
let found = vector(2)*0
let bracketed = vector(2)*0
let stage = 3*lost
let task = 0
let settle = 0
let low = 0
let high = 0
let low_seen = 0
let high_seen = 0
let span = 0
let centre = 0
let task_count = 0
let task_probes = 0
let reach = 2*half_step
let task_input = 0
let task_lead = 0
let task_previous_input = 0
let task_previous_lead = 0
let task_zero_found = 0
let task_one_found = 0
let task_lead_zero = 0
let task_lead_one = 0
let kept = 0
let final_trim = 16
let failed = 0

* CONVERSIONS
* The controls for conversion c change 1.8 ns after the sampling edge of conversion c - 1,
* when its ramps have ended and early in the tracking time before c, so that every
* conversion is sampled with settled controls. The code of conversion c - 2 is read at the
* bank clock edge that takes it, which at ss comes only 50 ps ahead of the next sampling
* edge, so c is the first conversion that can follow it.
let conversion = 1
while stage < 3
  if conversion >= $&most
    let lost = 1
    let stage = 3
  end
  let read = conversion - 2
  let code = -1
  let lead = 0
  let valid = 0
  if (read >= 0) and (stage < 3)
    let until = first_edge + read*period + change + 1.2n
    delete all
    stop when v(bank_clock) > $&half
    resume
    let last = length(time) - 1
    if time[last] > until
      let lost = 1
      let stage = 3
    end
    let code = 0
    let code = code + (v(q0)[last] gt half) + (v(q1)[last] gt half) + (v(q2)[last] gt half)
    let code = code + (v(q3)[last] gt half) + (v(q4)[last] gt half) + (v(q5)[last] gt half)
    let code = code + (v(q6)[last] gt half)

    * AMPLIFIED LEAD
    let edge = first_edge + read*period
    let edge_end = edge + window
    let start_rise = -1
    let stop_rise = -1
    meas tran start_rise when v(start_amp)=$&half rise=1 from=$&edge to=$&edge_end
    meas tran stop_rise when v(stop_amp)=$&half rise=1 from=$&edge to=$&edge_end
    if (start_rise > edge) and (stop_rise > edge)
      let lead = stop_rise - start_rise
      let valid = 1
    end

    * LEAD BRACKETS
    if valid
      if code ge 4
        if (one_found = 0) or (lead < lead_one)
          let lead_one = lead
        end
        let one_found = 1
      else
        if (zero_found = 0) or (lead > lead_zero)
          let lead_zero = lead
        end
        let zero_found = 1
      end
      let recent_lead = lead
      let recent_code = code
      if stage = 2
        if code ge 4
          if (mission_one_found = 0) or (lead < mission_lead_one)
            let mission_lead_one = lead
          end
          let mission_one_found = 1
        else
          if (mission_zero_found = 0) or (lead > mission_lead_zero)
            let mission_lead_zero = lead
          end
          let mission_zero_found = 1
        end
      end
    end
  end
  let one = code ge 4

  * THRESHOLD ESTIMATE
  let threshold = recent_lead - (recent_code - 3.5)*lsb
  if zero_found and (threshold < lead_zero)
    let threshold = lead_zero + 0.1*per_trim
  end
  if one_found and (threshold > lead_one)
    let threshold = lead_one - 0.1*per_trim
  end
  if zero_found and one_found
    let threshold = (lead_zero + lead_one)/2
  end
  if mission_zero_found and mission_one_found
    let threshold = (mission_lead_zero + mission_lead_one)/2
  end

  * RANGE AND TRIM SEARCH
  * The last warm-up conversion, at trim 16 in range 1, places the first probe of range 1.
  if (stage = 0) and (read = warmup - 1) and valid
    let stream = read - 2*floor(read/2)
    if stream_range[stream] = probe_ranges[read]
      let stream_trim[stream] = probe_trims[read]
      let stream_lead[stream] = lead
      let stream_count[stream] = 1
    end
  end
  if (stage = 0) and (read >= warmup)
    let stream = read - 2*floor(read/2)
    if stream_busy[stream]
      let trim = probe_trims[read]
      let range = stream_range[stream]
      if one
        if trim < stream_high[stream]
          let stream_high[stream] = trim
        end
        if trim <= stream_low[stream]
          echo "offset: range $&range gives a one at trim $&trim below a zero"
          let stream_high[stream] = stream_low[stream] + 1
        end
      else
        if trim > stream_low[stream]
          let stream_low[stream] = trim
        end
        if trim >= stream_high[stream]
          echo "offset: range $&range gives a zero at trim $&trim above a one"
          let stream_low[stream] = stream_high[stream] - 1
        end
      end
      if valid
        let stream_previous_trim[stream] = stream_trim[stream]
        let stream_previous_lead[stream] = stream_lead[stream]
        let stream_trim[stream] = trim
        let stream_lead[stream] = lead
        let stream_count[stream] = stream_count[stream] + 1
        if (stream_count[stream] >= 2) and (stream_trim[stream] ne stream_previous_trim[stream])
          let slope = (stream_lead[stream] - stream_previous_lead[stream])/(stream_trim[stream] - stream_previous_trim[stream])
          if (slope > 0.3*per_trim) and (slope < 3*per_trim)
            let fitted_trim = slope
          end
        end
      end
      if stream_high[stream] - stream_low[stream] <= 1
        let result = stream_low[stream]
        let trims[range] = result
        let ends[range] = (result = 0) or (result = 31)
        if stream_phase[stream] = 0
          let stream_phase[stream] = 1
          let stream_range[stream] = stream_second[stream]
          let stream_low[stream] = 0
          let stream_high[stream] = 32
          let stream_count[stream] = 0
        else
          let stream_busy[stream] = 0
        end
      end
    end
    if (stream_busy[0] = 0) and (stream_busy[1] = 0)
      let stage = 1
    end
  end

  * RANGE KEPT
  * The trim nearest 16 among the ranges not at an end, the lower range on a tie. When every
  * range is at an end, the logic flags the sub-lane and leaves range 0 at trim 16.
  if stage = 1
    let kept = -1
    let distance = 99
    let range = 0
    while range < ranges
      if ends[range] = 0
        if abs(trims[range] - 16) < distance
          let distance = abs(trims[range] - 16)
          let kept = range
        end
      end
      let range = range + 1
    end
    let failed = kept lt 0
    if failed
      let kept = 0
      let final_trim = 16
    else
      let final_trim = trims[kept]
    end
    let stage = 2
    let task = 1
    let settle = cal_settle
    let centre = trimmed_centre + (final_trim - 16)*trim_step
    let low = centre - first_width
    let high = centre + first_width
    let span = 2*first_width
    let low_seen = 0
    let high_seen = 0
    let task_count = 0
    let task_probes = 0
    let reach = 2*half_step
  end

  * OFFSETS
  * A search on the input for the step from code 3 to 4, first with the final setting and
  * cal low, then at trim 16. Every conversion of a task gives the lead at its input, and
  * every probe's code narrows the bracket. Probes go in pairs half the resolution either
  * side of the input that the lead predicts, so one pair that straddles the step ends the
  * search. After that has failed a few times, the new probe mirrors the one still
  * converting in the bracket, which narrows it by 0.618 a conversion. A bracket end not
  * yet seen is probed first, and a bracket that misses the step is widened.
  if (stage = 2) and (read >= 0)
    if (sampled[read] = task) and valid
      if one
        if (task_one_found = 0) or (lead < task_lead_one)
          let task_lead_one = lead
        end
        let task_one_found = 1
      else
        if (task_zero_found = 0) or (lead > task_lead_zero)
          let task_lead_zero = lead
        end
        let task_zero_found = 1
      end
      let task_previous_input = task_input
      let task_previous_lead = task_lead
      let task_input = inputs[read]
      let task_lead = lead
      let task_count = task_count + 1
      if (task_count >= 2) and (abs(task_input - task_previous_input) > 0.2m)
        let slope = (task_lead - task_previous_lead)/(task_input - task_previous_input)
        if (slope > 0.3*per_volt) and (slope < 3*per_volt)
          let fitted_volt = slope
        end
      end
    end
    if tasks[read] = task
      let input = inputs[read]
      if one
        if (high_seen = 0) or (input < high)
          let high = input
          let high_seen = 1
        end
        if input <= low
          let low = input - span
          let low_seen = 0
          let span = 2*span
        end
      else
        if (low_seen = 0) or (input > low)
          let low = input
          let low_seen = 1
        end
        if input >= high
          let high = input + span
          let high_seen = 0
          let span = 2*span
        end
      end
      let finished = 0
      if low_seen and high_seen and (high - low <= resolution)
        let found[task] = 1e3*(low + high)/2
        let bracketed[task] = 1
        let finished = 1
      end
      if span > 0.5
        let finished = 1
      end
      * At trim 16 the trimmed offset is the same measurement, so it is not repeated.
      if finished and (task = 1) and (final_trim = 16)
        let found[0] = found[1]
        let bracketed[0] = bracketed[1]
        let stage = 3
        let finished = 0
      end
      if finished
        if task = 0
          let stage = 3
        else
          let task = 0
          let settle = trim_settle
          let centre = trimmed_centre
          if bracketed[1]
            let centre = found[1]/1e3 - (final_trim - 16)*trim_step
          end
          let low = centre - second_width
          let high = centre + second_width
          let span = 2*second_width
          let low_seen = 0
          let high_seen = 0
          let task_count = 0
          let task_probes = 0
          let reach = 2*half_step
          let task_zero_found = 0
          let task_one_found = 0
        end
      end
    end
  end

  * CONTROLS FOR THIS CONVERSION
  if stage < 3
    let next = first_edge + (conversion - 1)*period + change
    delete all
    stop when time > $&next
    resume

    * NEXT SETTINGS
    if stage = 0
      let stream = conversion - 2*floor(conversion/2)
      let range = stream_range[stream]
      let trim = trims[range]
      if stream_busy[stream]
        let low_trim = stream_low[stream]
        let high_trim = stream_high[stream]
        if stream_count[stream] = 0
          let trim = 16
          if stream_phase[stream] = 1
            * two range steps below the first range of the stream
            let upper = trims[0]
            let lower = trims[1]
            if stream_phase[1] = 0
              let lower = floor((stream_low[1] + stream_high[1])/2)
            end
            if stream_phase[0] = 0
              let upper = floor((stream_low[0] + stream_high[0])/2)
            end
            let spacing = upper - lower
            if (upper >= 31) or (lower <= 0) or (spacing < 3) or (spacing > 12)
              let spacing = 7
            end
            let trim = lower - spacing
            if stream = 1
              let trim = lower - 2*spacing
            end
          end
        else
          let predicted = stream_trim[stream] + (threshold - stream_lead[stream])/fitted_trim
          let trim = floor(predicted) + 1
          if trim >= high_trim
            let trim = floor(predicted)
          end
          if stream_count[stream] > guided
            let trim = floor((low_trim + high_trim)/2)
          end
        end
        if trim < low_trim + 1
          let trim = low_trim + 1
        end
        if trim > high_trim - 1
          let trim = high_trim - 1
        end
      end
      let probe_trims[conversion] = trim
      let probe_ranges[conversion] = range
      let level = supply
      alter vcal dc = $&level
    else
      let range = kept
      let trim = 16
      if task = 0
        let trim = final_trim
      end
      alter vcal dc = 0
      let pending = -1
      let pending_known = 0
      if conversion >= 1
        if tasks[conversion - 1] = task
          let pending = inputs[conversion - 1]
          let pending_known = 1
        end
      end
      if task_count = 0
        let probe = centre - sample_step
        if sampled[conversion - 1] = task
          let probe = centre + sample_step
        end
      else
        let aim = threshold
        let margin = half_step*fitted_volt
        if task_zero_found and (aim < task_lead_zero + margin)
          let aim = task_lead_zero + margin
        end
        if task_one_found and (aim > task_lead_one - margin)
          let aim = task_lead_one - margin
        end
        if task_zero_found and task_one_found and (task_lead_one - task_lead_zero < 2*margin)
          let aim = (task_lead_zero + task_lead_one)/2
        end
        let predicted = task_input + (aim - task_lead)/fitted_volt
        let lower = predicted - half_step
        let upper = predicted + half_step
        * second probe of a pair, the resolution away from the first
        if pending_known and (abs(pending - predicted) < 2*half_step)
          if predicted > pending
            let lower = pending
            let upper = pending + 2*half_step
          else
            let upper = pending
            let lower = pending - 2*half_step
          end
        end
        if low_seen and (lower < low)
          let lower = low
          let upper = low + 2*half_step
        end
        if high_seen and (upper > high)
          let upper = high
          let lower = high - 2*half_step
        end
        let want_lower = 1
        let want_upper = 1
        if low_seen and (low >= lower - 0.01m)
          let want_lower = 0
        end
        if high_seen and (high <= upper + 0.01m)
          let want_upper = 0
        end
        if pending_known and (abs(pending - lower) < half_step)
          let want_lower = 0
        end
        if pending_known and (abs(pending - upper) < half_step)
          let want_upper = 0
        end
        if want_lower
          let probe = lower
        else
          let probe = upper
        end
        if ((want_lower = 0) and (want_upper = 0)) or (task_probes >= guided_probes)
          let probe = low + golden*(high - low)
          if pending_known and (pending > low) and (pending < high)
            let probe = low + high - pending
            if abs(probe - pending) < 0.2*(high - low)
              let probe = pending + (1 - golden)*(high - pending)
              if pending - low > high - pending
                let probe = pending - (1 - golden)*(pending - low)
              end
            end
          end
          if (high_seen = 0) and (pending ne high)
            let probe = high
          end
          if (low_seen = 0) and (pending ne low)
            let probe = low
          end

          * one end seen: step out from it, twice as far each time
          if low_seen and (high_seen = 0)
            let probe = low + reach
            let reach = 2*reach
          end
          if high_seen and (low_seen = 0)
            let probe = high - reach
            let reach = 2*reach
          end
        end
      end
      let sampled[conversion] = task
      if settle > 0
        let settle = settle - 1
      else
        let tasks[conversion] = task
        if task_count > 0
          let task_probes = task_probes + 1
        end
      end
      let inputs[conversion] = probe
      let level = common + probe/$divider
      alter vsource dc = $&level
    end
    let level = supply*(range - 2*floor(range/2))
    alter vrange0 dc = $&level
    let level = supply*floor(range/2)
    alter vrange1 dc = $&level
    let value = trim
    let index = 0
    while index < 5
      let level = supply*(value - 2*floor(value/2))
      alter vtrim{$&index} dc = $&level
      let value = floor(value/2)
      let index = index + 1
    end
    let shown_lead = 1e12*lead
    let shown_probe = 1e3*inputs[conversion]
    echo "conversion $&conversion: range $&range, trim $&trim, input $&shown_probe mV; conversion $&read gave code $&code, lead $&shown_lead ps"
  end
  let conversion = conversion + 1
end

* FIGURES
* An offset that no bracket up to 0.5 V holds is left unprinted, so its row fails, and so is
* every offset when the searches stopped early. A failed calibration leaves the trimmed offset
* unprinted too, because the offset at range 0 and trim 16 could pass its row.
echo "range = $&kept"
echo "trim = $&final_trim"
echo "calibration_failed = $&failed"
let range = 0
while range < ranges
  let value = trims[range]
  echo "search_trim{$&range} = $&value"
  let range = range + 1
end
let trimmed = found[0]
let untrimmed = found[1]
if lost
  echo "offset: the searches stopped early (no sampling edge, a missed bank clock edge or more than $&most conversions)"
else
  if failed
    echo "offset: calibration failed at every range, so there is no trimmed offset"
  else
    if bracketed[0]
      echo "trimmed_mv = $&trimmed"
    end
  end
  if bracketed[1]
    echo "untrimmed_mv = $&untrimmed"
  end
end
let conversions = conversion - 1
echo "conversions = $&conversions"
rusage all
.endc
.end
