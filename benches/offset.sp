Offset bench: range and trim search of one sub-lane, then its offset with and without trim

.param vcm = {vdd/2}
.param ui = 625p

.include circuits/sublane.spice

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

* The D pin of the capture flip-flop in the logic
.subckt d_pin_load in vdd vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends d_pin_load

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
Xsub pad vref phase0 phase1 clk200 cal trim0 trim1 trim2 trim3 trim4 range0 range1 0 0
+ a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 sel_out vdd 0 sublane

* CAPTURE LOADS
Xload_a0 a0 vdrv 0 d_pin_load
Xload_a1 a1 vdrv 0 d_pin_load
Xload_a2 a2 vdrv 0 d_pin_load
Xload_a3 a3 vdrv 0 d_pin_load
Xload_a4 a4 vdrv 0 d_pin_load
Xload_a5 a5 vdrv 0 d_pin_load
Xload_a6 a6 vdrv 0 d_pin_load
Xload_b0 b0 vdrv 0 d_pin_load
Xload_b1 b1 vdrv 0 d_pin_load
Xload_b2 b2 vdrv 0 d_pin_load
Xload_b3 b3 vdrv 0 d_pin_load
Xload_b4 b4 vdrv 0 d_pin_load
Xload_b5 b5 vdrv 0 d_pin_load
Xload_b6 b6 vdrv 0 d_pin_load
Csel_out sel_out 0 11f

.options klu bypass=1

.control
let ranges = 4
let word = 4
let settle_words = 5
let resolution = 0.25m
let period = 4*625p
let after = 300p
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
save a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 xsub.en

* SAMPLING EDGE
* A 20 ps largest step moved the offsets by 2 mV against 10 and 5 ps, which agree within
* the bisection's resolution.
stop when time > 2n
tran 1n 2u 0 10p
let sample = 0
while v(xsub.en)[sample] < half
  let sample = sample + 1
end
let first_edge = time[sample]

* CONVERSIONS
* Bank A takes the even conversions and bank B the odd ones. Conversion n is read 300 ps
* after the sampling edge of conversion n + 1, which is after its bank clock at every
* corner, and the controls change at that moment. Conversion n + 1 has been sampled with
* the old setting and a new trim is still charging while it converts, so every step
* decides on conversion n + 2. The bench is noiseless, so one conversion decides each step
* where the logic takes the majority of 32. As in the logic, the search starts after the
* settle count.
let conversion = settle_words*word
let next = first_edge + (conversion + 1)*period + after
delete all
stop when time > $&next
resume

* RANGE AND TRIM SEARCH
let trims = vector(4)*0
let ends = vector(4)*0
let range = 0
while range < ranges
  let level = supply*(range - 2*floor(range/2))
  alter vrange0 dc = $&level
  let level = supply*floor(range/2)
  alter vrange1 dc = $&level
  let trim = 0
  let bit = 4
  while bit >= 0
    let trim = trim + 2^bit
    let value = trim
    let index = 0
    while index < 5
      let level = supply*(value - 2*floor(value/2))
      alter vtrim{$&index} dc = $&level
      let value = floor(value/2)
      let index = index + 1
    end
    delete all
    let conversion = conversion + 2
    let next = first_edge + (conversion + 1)*period + after
    stop when time > $&next
    resume
    let code = 0
    let output = 0
    while output < 7
      if conversion - 2*floor(conversion/2) = 0
        set node = "a{$&output}"
      else
        set node = "b{$&output}"
      end
      if v($node)[length(time) - 1] > half
        let code = code + 1
      end
      let output = output + 1
    end
    let one = code ge 4
    if one
      let trim = trim - 2^bit
    end
    let bit = bit - 1
  end
  let trims[range] = trim
  let ends[range] = ((trim = 0) and one) or ((trim = 31) and not one)
  let range = range + 1
end

* RANGE KEPT
* The trim nearest 16 among the ranges not at an end, the lower range on a tie. When every
* range is at an end, the logic flags the sub-lane and leaves range 0 at trim 16.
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

* OFFSETS
* With the final setting, then at trim 16 in the same range, a bisection on the input finds
* the step from code 3 to 4. Each bracket is widened until it holds the step.
let level = supply*(kept - 2*floor(kept/2))
alter vrange0 dc = $&level
let level = supply*floor(kept/2)
alter vrange1 dc = $&level
let wanted = vector(2)
let wanted[0] = final_trim
let wanted[1] = 16
let widths = vector(2)
let widths[0] = 4m
let widths[1] = 16m
let found = vector(2)*0
let bracketed = vector(2)*0
let pass = 0
while pass < 2
  let value = wanted[pass]
  let index = 0
  while index < 5
    let level = supply*(value - 2*floor(value/2))
    alter vtrim{$&index} dc = $&level
    let value = floor(value/2)
    let index = index + 1
  end
  if pass = 0
    alter vcal dc = 0
    let conversion = conversion + settle_words*word
  end
  let low = -widths[pass]
  let high = widths[pass]
  let span = 2*widths[pass]
  let low_seen = 0
  let high_seen = 0
  let done = 0
  while done = 0
    if low_seen = 0
      let input = low
    else
      if high_seen = 0
        let input = high
      else
        let input = (low + high)/2
      end
    end
    let level = common + input/$divider
    alter vsource dc = $&level
    delete all
    let conversion = conversion + 2
    let next = first_edge + (conversion + 1)*period + after
    stop when time > $&next
    resume
    let code = 0
    let output = 0
    while output < 7
      if conversion - 2*floor(conversion/2) = 0
        set node = "a{$&output}"
      else
        set node = "b{$&output}"
      end
      if v($node)[length(time) - 1] > half
        let code = code + 1
      end
      let output = output + 1
    end
    let one = code ge 4
    if low_seen = 0
      if one
        let high = low
        let high_seen = 1
        let low = low - span
        let span = 2*span
      else
        let low_seen = 1
      end
    else
      if high_seen = 0
        if one
          let high_seen = 1
        else
          let low = high
          let high = high + span
          let span = 2*span
        end
      else
        if one
          let high = input
        else
          let low = input
        end
      end
    end
    if low_seen and high_seen and (high - low <= resolution)
      let done = 1
    end
    if span > 0.5
      let done = 2
    end
  end
  if done = 1
    let found[pass] = 1e3*(low + high)/2
    let bracketed[pass] = 1
  end
  let pass = pass + 1
end

* FIGURES
* An offset that no bracket up to 0.5 V holds is left unprinted, so its row fails.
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
if bracketed[0]
  echo "trimmed_mv = $&trimmed"
end
if bracketed[1]
  echo "untrimmed_mv = $&untrimmed"
end
echo "conversions = $&conversion"
.endc
.end
