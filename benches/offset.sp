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
let period = 4*625p
let change = 1.8n
let warmup = 2
let cal_settle = 2
let trim_settle = 1
let trimmed_width = 6m
let untrimmed_width = 4m
let trim_step = 2.4m
let golden = 0.618
let most = 160
let supply = @vdd[dc]
let half = supply/2
let common = @vtt[dc]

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
save q0 q1 q2 q3 q4 q5 q6 en bank_clock vref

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

* SEARCH STATE
* Two searches run at once, one on the even conversions (ranges 0 and 2) and one on the odd
* conversions (ranges 1 and 3), so that every conversion decides a step.
let trims = vector(4)*0
let ends = vector(4)*0
let stream_range = vector(2)
let stream_base = vector(2)*0
let stream_bit = vector(2)*0 + 4
let stream_busy = vector(2)*0 + 1

* OFFSET STATE
* Task 0 is the offset with the final range and trim, task 1 the offset at trim 16. Each
* conversion's input and task are kept, because its code is read two conversions later.
let inputs = vector($&most + 2)*0
let tasks = vector($&most + 2)*0 - 1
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
  if read >= 0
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
  end
  let next = first_edge + (conversion - 1)*period + change
  delete all
  stop when time > $&next
  resume
  let one = code ge 4

  * RANGE AND TRIM SEARCH
  * As in the logic: set a bit, clear it again on a code of 4 or more. A range is at an end
  * when its trim is 0 after a one or 31 after a zero.
  if stage = 0
    if read >= warmup
      let stream = read - 2*floor(read/2)
      if stream_busy[stream]
        let bit = stream_bit[stream]
        if one = 0
          let stream_base[stream] = stream_base[stream] + 2^bit
        end
        let stream_bit[stream] = bit - 1
        if bit = 0
          let range = stream_range[stream]
          let trim = stream_base[stream]
          let trims[range] = trim
          let ends[range] = ((trim = 0) and one) or ((trim = 31) and not one)
          if range + 2 < ranges
            let stream_range[stream] = range + 2
            let stream_base[stream] = 0
            let stream_bit[stream] = 4
          else
            let stream_busy[stream] = 0
          end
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
    let task = 0
    let settle = cal_settle
    let low = -trimmed_width
    let high = trimmed_width
    let span = 2*trimmed_width
    let low_seen = 0
    let high_seen = 0
  end

  * OFFSETS
  * A search on the input for the step from code 3 to 4, first with the final setting and
  * cal low, then at trim 16. Only the input changes from one conversion to the next, so each
  * conversion is a probe: the new probe mirrors the one still converting in the bracket,
  * which narrows it by 0.618 a conversion. A bracket end not yet seen is probed first, and a
  * bracket that misses the step is widened.
  if stage = 2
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
      if finished
        if task = 1
          let stage = 3
        else
          let task = 1
          let settle = trim_settle
          let centre = 0
          if bracketed[0]
            let centre = found[0]/1e3 - (16 - final_trim)*trim_step
          end
          let low = centre - untrimmed_width
          let high = centre + untrimmed_width
          let span = 2*untrimmed_width
          let low_seen = 0
          let high_seen = 0
        end
      end
    end
  end

  * CONTROLS FOR THIS CONVERSION
  if stage < 3
    if stage = 0
      let stream = conversion - 2*floor(conversion/2)
      let range = stream_range[stream]
      let trim = stream_base[stream] + 2^stream_bit[stream]
      if stream_busy[stream] = 0
        let trim = trims[range]
      end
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
      if conversion >= 1
        if tasks[conversion - 1] = task
          let pending = inputs[conversion - 1]
        end
      end
      let probe = low + golden*(high - low)
      if (pending > low) and (pending < high)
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
      if settle > 0
        let settle = settle - 1
        let probe = low
      else
        let tasks[conversion] = task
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
  end
  let conversion = conversion + 1
end

* FIGURES
* An offset that no bracket up to 0.5 V holds is left unprinted, so its row fails, and so is
* every offset when the searches stopped early.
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
  if bracketed[0]
    echo "trimmed_mv = $&trimmed"
  end
  if bracketed[1]
    echo "untrimmed_mv = $&untrimmed"
  end
end
let conversions = conversion - 1
echo "conversions = $&conversions"
.endc
.end
