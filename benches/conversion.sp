Conversion bench: sampling edge to the last arbiter decision through VTC, time amplifier and TDC

* One chain for each Vernier stage. A first run with the chains on a ladder of inputs brackets
* every stage's balance, a bisection on each chain's input narrows it to its own stage, and a
* last run puts each input just past that point (start wins by a fraction of a ps), where the
* arbiter resolves slowest.

.param vcm = {vdd/2}

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref ref 0 {vcm}

* SAMPLING EDGE AND RESET
* Tracking and reset end together at 0.7 ns, as at the start of a sub-lane's conversion.
Vclk clk_pwl 0 pwl(0 0 0.7n 0 0.74n {vdd})
Vrst rst_pwl 0 pwl(0 {vdd} 0.7n {vdd} 0.74n 0)

* INPUTS
Vin0 in0 0 {vcm}
Vin1 in1 0 {vcm}
Vin2 in2 0 {vcm}
Vin3 in3 0 {vcm}
Vin4 in4 0 {vcm}
Vin5 in5 0 {vcm}
Vin6 in6 0 {vcm}

.subckt bench_inverter_small in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bench_inverter_small

.subckt bench_inverter in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter

* ONE CHAIN
* Pad-like sources (50 ohm and 150 fF), trim code 16, and the sub-lane's wire loads. Each q
* carries two open master latches of the ping-pong latch (5 fF) and its wire (2 fF).
.subckt conversion_chain in ref clk_pwl rst_pwl vdd vdrv vss
Rin in pin 50
Cpin pin vss 150f
Rref ref pref 50
Cpref pref vss 150f
Xen1 clk_pwl en_b vdrv vss bench_inverter_small
Xen2 en_b en vdrv vss bench_inverter
Xrst1 rst_pwl rst_b vdrv vss bench_inverter_small
Xrst2 rst_b rst vdrv vss bench_inverter
Xvtc pin pref en vss vss vss vss vss vdd vss vss vss start stop vdd vss vtc
Xta start stop en start_amp stop_amp vdd vss time_amp
Xtdc start_amp stop_amp rst q0 q1 q2 q3 q4 q5 q6 vdd vss tdc
Cstart start vss 2f
Cstop stop vss 2f
Cstart_amp start_amp vss 3f
Cstop_amp stop_amp vss 3f
Cen en vss 6f
Crst rst vss 8f
Cq0 q0 vss 7f
Cq1 q1 vss 7f
Cq2 q2 vss 7f
Cq3 q3 vss 7f
Cq4 q4 vss 7f
Cq5 q5 vss 7f
Cq6 q6 vss 7f
.ends conversion_chain

X0 in0 ref clk_pwl rst_pwl vdd vdrv 0 conversion_chain
X1 in1 ref clk_pwl rst_pwl vdd vdrv 0 conversion_chain
X2 in2 ref clk_pwl rst_pwl vdd vdrv 0 conversion_chain
X3 in3 ref clk_pwl rst_pwl vdd vdrv 0 conversion_chain
X4 in4 ref clk_pwl rst_pwl vdd vdrv 0 conversion_chain
X5 in5 ref clk_pwl rst_pwl vdd vdrv 0 conversion_chain
X6 in6 ref clk_pwl rst_pwl vdd vdrv 0 conversion_chain

.control
let stages = 7
let tries = 8
let run_length = 3n
let supply = @vdd[dc]
let half = supply/2
let common = @vref[dc]

* LADDER
* Inputs from -120 to +120 mV in 40 mV steps. The balances lie wherever the VTC and the time
* amplifier put them at this corner, so the search starts from codes, not nominal thresholds.
let ladder = vector(stages)*40m - 120m
let codes = vector(stages)*0
let j = 0
while j < stages
  let level = common + ladder[j]
  alter vin{$&j} dc = $&level
  let j = j + 1
end
tran 1p $&run_length 0 5p
let j = 0
while j < stages
  let i = 0
  while i < stages
    set output = "x{$&j}.q{$&i}"
    if v($output)[length(time) - 1] > half
      let codes[j] = codes[j] + 1
    end
    let i = i + 1
  end
  let j = j + 1
end
destroy $curplot

let low = vector(stages)*0 - 160m
let high = vector(stages)*0 + 160m
let k = 0
while k < stages
  let j = 0
  while j < stages
    if codes[j] > k
      if ladder[j] < high[k]
        let high[k] = ladder[j]
      end
    else
      let low[k] = ladder[j]
    end
    let j = j + 1
  end
  let k = k + 1
end
let bracketed = (low gt -150m)*(high lt 150m)

* BISECTION
let try = 0
while try < tries
  let k = 0
  while k < stages
    let level = common + (low[k] + high[k])/2
    alter vin{$&k} dc = $&level
    let k = k + 1
  end
  tran 1p $&run_length 0 5p
  let k = 0
  while k < stages
    set own = "x{$&k}.q{$&k}"
    if v($own)[length(time) - 1] > half
      let high[k] = (low[k] + high[k])/2
    else
      let low[k] = (low[k] + high[k])/2
    end
    let k = k + 1
  end
  destroy $curplot
  let try = try + 1
end

* JUST PAST BALANCE
let k = 0
while k < stages
  let level = common + high[k]
  alter vin{$&k} dc = $&level
  let k = k + 1
end
tran 1p $&run_length 0 5p

* FIGURES
* A chain whose own stage did not read 1 gets the run length, which fails the row. One whose
* balance lay outside the ladder is flagged, because its time need not be the slowest.
let k = 0
while k < stages
  set own = "x{$&k}.q{$&k}"
  if v($own)[length(time) - 1] > half
    set enable = "x{$&k}.en"
    meas tran sampled when v($enable)=$&half rise=1
    let latest = sampled
    let j = 0
    while j < stages
      set output = "x{$&k}.q{$&j}"
      if vecmax(v($output)) > half
        meas tran settled when v($output)=$&half cross=last
        if settled > latest
          let latest = settled
        end
      end
      let j = j + 1
    end
    let value = (latest - sampled)*1e9
  else
    let value = run_length*1e9
  end
  echo "time_ns = $&value"
  let balance = high[k]*1e3
  echo "balance{$&k}_mv = $&balance"
  let flag = bracketed[k]
  echo "bracketed{$&k} = $&flag"
  let k = k + 1
end
.endc
.end
