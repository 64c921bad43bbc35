Conversion bench: calibration, code boundaries and conversion time of four sub-lanes on one reference

* Four sub-lanes run as in the receiver, phases one UI apart, with their reference from vtt through
* rx_pad and each input from a pad-like source of its own. The control script mimics the logic's
* calibration: with cal asserted, sub-lane k runs the trim search at range k, the range whose trim
* lies nearest 16 is kept, and every sub-lane then searches its own trim at that range. With cal
* released, every sub-lane first bisects its sign boundary at sub-lane 0's trim, and then sub-lane 0
* bisects it again eight trim codes away while sub-lanes 1 to 3 bisect codes 1, 6 and 7. The bench
* is noiseless, so one conversion, read as its bank takes it, decides each search step where the
* logic takes the majority of 32. The conversion at the upper end of each final bracket sits just past its
* boundary, where the arbiter resolves slowest, and gives the conversion time and the margin to
* the bank clock.

.param vcm = {vdd/2}
.param ui = 625p

.include $ROOT/circuits/sublane.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vtt vtt 0 {vcm}

* REFERENCE
* The pad of the reference's rx_pad sits on a quiet line.
vline line 0 {vcm}
rline line pad 50
xpad pad vtt vref vdd 0 rx_pad
cwire_vref vref 0 30f

* CLOCKS
* Phase k is high from (1+k) UI for 2 UI, as from the quadrature divider. sel starts the bank
* alternation as clk200 does, rising 100 ps after phase 0.
.subckt bench_driver in out vdd vss
xa_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xa_n mid in vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xb_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7
xb_n out mid vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends bench_driver
vphase0 phase0_src 0 pulse(0 {vdd} {1*ui} 40p 40p {2*ui-40p} {4*ui})
vphase1 phase1_src 0 pulse(0 {vdd} {2*ui} 40p 40p {2*ui-40p} {4*ui})
vphase2 phase2_src 0 pulse(0 {vdd} {3*ui} 40p 40p {2*ui-40p} {4*ui})
vphase3 phase3_src 0 pulse(0 {vdd} {4*ui} 40p 40p {2*ui-40p} {4*ui})
vsel sel_src 0 pulse(0 {vdd} {ui+100p} 40p 40p {4*ui-40p} {8*ui})
xdrive0 phase0_src p0 vdrv 0 bench_driver
xdrive1 phase1_src p1 vdrv 0 bench_driver
xdrive2 phase2_src p2 vdrv 0 bench_driver
xdrive3 phase3_src p3 vdrv 0 bench_driver
xdrive_sel sel_src sel vdrv 0 bench_driver
cwire_p0 p0 0 20f
cwire_p1 p1 0 20f
cwire_p2 p2 0 20f
cwire_p3 p3 0 20f
cwire_sel sel 0 10f

* SETTINGS
* Sub-lane k starts the trim search at range k with trim 16, cal asserted.
vcal cal 0 {vdd}
vlvl lvl 0 0
vtrim0_0 trim0_0 0 0
vtrim0_1 trim0_1 0 0
vtrim0_2 trim0_2 0 0
vtrim0_3 trim0_3 0 0
vtrim0_4 trim0_4 0 {vdd}
vrange0_0 range0_0 0 0
vrange0_1 range0_1 0 0
vtrim1_0 trim1_0 0 0
vtrim1_1 trim1_1 0 0
vtrim1_2 trim1_2 0 0
vtrim1_3 trim1_3 0 0
vtrim1_4 trim1_4 0 {vdd}
vrange1_0 range1_0 0 {vdd}
vrange1_1 range1_1 0 0
vtrim2_0 trim2_0 0 0
vtrim2_1 trim2_1 0 0
vtrim2_2 trim2_2 0 0
vtrim2_3 trim2_3 0 0
vtrim2_4 trim2_4 0 {vdd}
vrange2_0 range2_0 0 0
vrange2_1 range2_1 0 {vdd}
vtrim3_0 trim3_0 0 0
vtrim3_1 trim3_1 0 0
vtrim3_2 trim3_2 0 0
vtrim3_3 trim3_3 0 0
vtrim3_4 trim3_4 0 {vdd}
vrange3_0 range3_0 0 {vdd}
vrange3_1 range3_1 0 {vdd}

* INPUTS
* 50 ohm and 150 fF, as the line and termination in parallel with bump, pad and ESD
vin0 in0_src 0 {vcm}
rin0 in0_src in0 50
cin0 in0 0 150f
vin1 in1_src 0 {vcm}
rin1 in1_src in1 50
cin1 in1 0 150f
vin2 in2_src 0 {vcm}
rin2 in2_src in2 50
cin2 in2 0 150f
vin3 in3_src 0 {vcm}
rin3 in3_src in3 50
cin3 in3 0 150f

* SUB-LANES
xsub0 in0 vref p0 p1 sel cal trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 range0_0 range0_1 lvl lvl
+ a0_0 a0_1 a0_2 a0_3 a0_4 a0_5 a0_6 b0_0 b0_1 b0_2 b0_3 b0_4 b0_5 b0_6 sel_0 vdd 0 sublane
xsub1 in1 vref p1 p2 sel_0 cal trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 range1_0 range1_1 lvl lvl
+ a1_0 a1_1 a1_2 a1_3 a1_4 a1_5 a1_6 b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 sel_1 vdd 0 sublane
xsub2 in2 vref p2 p3 sel_1 cal trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 range2_0 range2_1 lvl lvl
+ a2_0 a2_1 a2_2 a2_3 a2_4 a2_5 a2_6 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 sel_2 vdd 0 sublane
xsub3 in3 vref p3 p0 sel_2 cal trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 range3_0 range3_1 lvl lvl
+ a3_0 a3_1 a3_2 a3_3 a3_4 a3_5 a3_6 b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 sel_3 vdd 0 sublane

* CAPTURE LOADS
* one flip-flop D pin on every bank output
ca0_0 a0_0 0 2f
ca0_1 a0_1 0 2f
ca0_2 a0_2 0 2f
ca0_3 a0_3 0 2f
ca0_4 a0_4 0 2f
ca0_5 a0_5 0 2f
ca0_6 a0_6 0 2f
cb0_0 b0_0 0 2f
cb0_1 b0_1 0 2f
cb0_2 b0_2 0 2f
cb0_3 b0_3 0 2f
cb0_4 b0_4 0 2f
cb0_5 b0_5 0 2f
cb0_6 b0_6 0 2f
ca1_0 a1_0 0 2f
ca1_1 a1_1 0 2f
ca1_2 a1_2 0 2f
ca1_3 a1_3 0 2f
ca1_4 a1_4 0 2f
ca1_5 a1_5 0 2f
ca1_6 a1_6 0 2f
cb1_0 b1_0 0 2f
cb1_1 b1_1 0 2f
cb1_2 b1_2 0 2f
cb1_3 b1_3 0 2f
cb1_4 b1_4 0 2f
cb1_5 b1_5 0 2f
cb1_6 b1_6 0 2f
ca2_0 a2_0 0 2f
ca2_1 a2_1 0 2f
ca2_2 a2_2 0 2f
ca2_3 a2_3 0 2f
ca2_4 a2_4 0 2f
ca2_5 a2_5 0 2f
ca2_6 a2_6 0 2f
cb2_0 b2_0 0 2f
cb2_1 b2_1 0 2f
cb2_2 b2_2 0 2f
cb2_3 b2_3 0 2f
cb2_4 b2_4 0 2f
cb2_5 b2_5 0 2f
cb2_6 b2_6 0 2f
ca3_0 a3_0 0 2f
ca3_1 a3_1 0 2f
ca3_2 a3_2 0 2f
ca3_3 a3_3 0 2f
ca3_4 a3_4 0 2f
ca3_5 a3_5 0 2f
ca3_6 a3_6 0 2f
cb3_0 b3_0 0 2f
cb3_1 b3_1 0 2f
cb3_2 b3_2 0 2f
cb3_3 b3_3 0 2f
cb3_4 b3_4 0 2f
cb3_5 b3_5 0 2f
cb3_6 b3_6 0 2f

.save v(vdd) v(vref) v(vtt) v(sel_0) v(sel_1) v(sel_2) v(sel_3) v(xsub0.en) v(xsub0.clk_a) v(xsub0.clk_b) v(xsub0.q0) v(xsub0.q1) v(xsub0.q2) v(xsub0.q3)
.save v(xsub0.q4) v(xsub0.q5) v(xsub0.q6) v(a0_0) v(a0_1) v(a0_2) v(a0_3) v(a0_4) v(a0_5) v(a0_6)
.save v(b0_0) v(b0_1) v(b0_2) v(b0_3) v(b0_4) v(b0_5) v(b0_6) v(xsub1.en) v(xsub1.clk_a) v(xsub1.clk_b)
.save v(xsub1.q0) v(xsub1.q1) v(xsub1.q2) v(xsub1.q3) v(xsub1.q4) v(xsub1.q5) v(xsub1.q6) v(a1_0) v(a1_1) v(a1_2)
.save v(a1_3) v(a1_4) v(a1_5) v(a1_6) v(b1_0) v(b1_1) v(b1_2) v(b1_3) v(b1_4) v(b1_5)
.save v(b1_6) v(xsub2.en) v(xsub2.clk_a) v(xsub2.clk_b) v(xsub2.q0) v(xsub2.q1) v(xsub2.q2) v(xsub2.q3) v(xsub2.q4) v(xsub2.q5)
.save v(xsub2.q6) v(a2_0) v(a2_1) v(a2_2) v(a2_3) v(a2_4) v(a2_5) v(a2_6) v(b2_0) v(b2_1)
.save v(b2_2) v(b2_3) v(b2_4) v(b2_5) v(b2_6) v(xsub3.en) v(xsub3.clk_a) v(xsub3.clk_b) v(xsub3.q0) v(xsub3.q1)
.save v(xsub3.q2) v(xsub3.q3) v(xsub3.q4) v(xsub3.q5) v(xsub3.q6) v(a3_0) v(a3_1) v(a3_2) v(a3_3) v(a3_4)
.save v(a3_5) v(a3_6) v(b3_0) v(b3_1) v(b3_2) v(b3_3) v(b3_4) v(b3_5) v(b3_6)
.save v(xsub0.xta.start1) v(xsub0.xta.start2) v(xsub0.xta.start3) v(xsub0.xta.start4) v(xsub0.xta.start5) v(xsub0.xta.stop1) v(xsub0.xta.stop2) v(xsub0.xta.stop3)
.save v(xsub0.xta.stop4) v(xsub0.xta.stop5) v(xsub0.xta.fast) v(xsub0.xta.slow) v(xsub0.xta.fastdummy) v(xsub0.xta.slowdummy) v(xsub0.start) v(xsub0.stop)
.save v(xsub1.xta.start1) v(xsub1.xta.start2) v(xsub1.xta.start3) v(xsub1.xta.start4) v(xsub1.xta.start5) v(xsub1.xta.stop1) v(xsub1.xta.stop2) v(xsub1.xta.stop3)
.save v(xsub1.xta.stop4) v(xsub1.xta.stop5) v(xsub1.xta.fast) v(xsub1.xta.slow) v(xsub1.xta.fastdummy) v(xsub1.xta.slowdummy) v(xsub1.start) v(xsub1.stop)
.save v(xsub2.xta.start1) v(xsub2.xta.start2) v(xsub2.xta.start3) v(xsub2.xta.start4) v(xsub2.xta.start5) v(xsub2.xta.stop1) v(xsub2.xta.stop2) v(xsub2.xta.stop3)
.save v(xsub2.xta.stop4) v(xsub2.xta.stop5) v(xsub2.xta.fast) v(xsub2.xta.slow) v(xsub2.xta.fastdummy) v(xsub2.xta.slowdummy) v(xsub2.start) v(xsub2.stop)
.save v(xsub3.xta.start1) v(xsub3.xta.start2) v(xsub3.xta.start3) v(xsub3.xta.start4) v(xsub3.xta.start5) v(xsub3.xta.stop1) v(xsub3.xta.stop2) v(xsub3.xta.stop3)
.save v(xsub3.xta.stop4) v(xsub3.xta.stop5) v(xsub3.xta.fast) v(xsub3.xta.slow) v(xsub3.xta.fastdummy) v(xsub3.xta.slowdummy) v(xsub3.start) v(xsub3.stop)

* SIMULATOR
* KLU and device bypass, with node and current tolerances of 0.1 mV and 0.1 nA. The lane's 1 mV
* and 1 nA put vref 0.3 mV off at the sampling edges, which is as large as the error it checks.
* At ff_n40C_1v89 dynamic gmin stepping fails on this deck and ngspice's fallback returns a state
* with every inverter near mid-rail, from which the bias and vref take over 15 ns to recover.
* Source stepping, reached through the longer gmin schedule, finds the true operating point.
.options klu bypass=1 vntol=1e-4 abstol=1e-10 gminsteps=200

.control
let supply = @vdd[dc]
let half = supply/2
let common = supply/2
let unit = 625e-12

* SCHEDULE
* conversion numbers of each sub-lane: settling, range search, range change, trim search, bisection
let settle = 1
let range_first = settle
let range_last = settle + 4
let range_change = settle + 5
let trim_first = settle + 6
let trim_last = settle + 10
let bisect_first = settle + 11
let bisect_limit = bisect_first + 40
let run_end = (6 + 4*bisect_limit)*unit

* SEARCH STATE
* target: the code above the boundary that each sub-lane bisects, first its zero (code 4)
let trim = vector(4)*0 + 16
let bit = vector(4)*0 + 16
let result = vector(4)*0
let at_end = vector(4)*0
let target = vector(4)*0 + 4

* BISECTION BRACKETS
* Every sub-lane first bisects its sign boundary at sub-lane 0's trim, from -5 to +5 mV in 32
* steps of 0.3125 mV, so that the four differ only by where and after what they convert.
* Then sub-lane 0 bisects it again eight trim codes higher (lower above trim 23), over 40 mV below
* (above) its first boundary on the same grid, which measures the mean step near its trim, and sub-lanes 1 to 3 bisect codes 1, 6 and 7 from
* brackets of 128 steps. A boundary that lies past an end that no conversion has decided moves
* the bracket on by its width, up to the outer bracket.
let low = vector(4)*0 - 5m
let high = vector(4)*0 + 5m
let outer_low = vector(4)*0 - 40m
let outer_high = vector(4)*0 + 40m
let resolution = (high - low)/32
let width = high - low
let second_low = vector(4)
let second_high = vector(4)
let second_outer_low = vector(4)
let second_outer_high = vector(4)
let second_steps = vector(4)*0 + 128
let second_target = vector(4)
let second_target[0] = 4
let second_target[1] = 2
let second_target[2] = 6
let second_target[3] = 7
let second_outer_low[0] = -80m
let second_outer_high[0] = 80m
let second_low[1] = -50m
let second_high[1] = 0
let second_outer_low[1] = -100m
let second_outer_high[1] = 0
let second_low[2] = 12.5m
let second_high[2] = 62.5m
let second_outer_low[2] = 0
let second_outer_high[2] = 100m
let second_low[3] = 8.75m
let second_high[3] = 78.75m
let second_outer_low[3] = 0
let second_outer_high[3] = 140m
let search = vector(4)*0
let zero_first = vector(4)*0
let inside_first = vector(4)*0
let at_high_first = vector(4)*0 - 1
let high_first = vector(4)*0
let trim_second = 0
let trim_calibrated = vector(4)*0 - 1
let low_seen = vector(4)*0
let high_seen = vector(4)*0
let probe = vector(4)*0
let at_high = vector(4)*0 - 1
let last_conversion = vector(4)*0 + bisect_limit - 1
let finished = vector(4)*0
let pending = vector(4)*0
let kept = 0
let kept_trim = 16
let failed = 0
let code = 0
let one = 0

* CONVERSIONS
* Stop m comes after the bank clock that ends conversion n = m div 4 of sub-lane k = m mod 4 and
* before the sub-lane's next sampling edge, so settings made now hold for the next conversion.
* The bank clock's delay from the phases is taken from sub-lane 0's first conversion. The code is
* read from the TDC outputs 50 ps after that edge, before the TDC reset clears them, because the
* bank flip-flops may still be switching, and the next conversion's settings must change before
* its sampling edge (settings_lead_ps). Each stop sets a breakpoint, so the settings change on
* a time point and the step after it restarts at first order. The run ends once every bisection
* is done.
* The largest step is 10 ps. At 20 ps the time amplifier's output edges at ff took integration
* errors that differed by up to 25 ps between sub-lanes converting the same input, several trim
* steps at the VTC input. ngspice drops a stop that falls within rounding of a time point on
* the 10 ps grid and runs on, so the first stop is kept off that grid, and a stop that is
* missed ends the run without figures.
let moment = 8*unit + 3e-12
stop when time = $&moment
tran 1p $&run_end 0 10p
if abs(time[length(time) - 1] - moment) gt 1e-12
  echo "stop at $&moment missed"
  quit 1
end
let sample_at = 3.5*unit
meas tran first_select find v(sel_0) at=$&sample_at
if first_select > half
  set clock = "xsub0.clk_a"
else
  set clock = "xsub0.clk_b"
end
let nominal = 4*unit
meas tran first_capture when v($clock)=$&half rise=1 td=$&nominal
let offset = first_capture - nominal + 50e-12
let stop_offset_ps = offset*1e12
let next_edge = first_capture - unit
meas tran next_sampled when v(xsub0.en)=$&half rise=1 td=$&next_edge
let settings_lead_ps = (next_sampled - first_capture - 50e-12)*1e12
print stop_offset_ps settings_lead_ps
let m = 4*settle
let k = 0
let n = settle
let moment = (4 + m)*unit + offset
stop when time = $&moment
resume
let running = 1
while running
  if abs(time[length(time) - 1] - moment) gt 1e-12
    echo "stop at $&moment missed"
    quit 1
  end

  * code that the bank takes
  let code = 0
  let i = 0
  while i < 7
    set arbiter = "xsub{$&k}.q{$&i}"
    if v($arbiter)[length(time) - 1] > half
      let code = code + 1
    end
    let i = i + 1
  end
  let one = code ge 4
  echo "conversion $&n sub-lane $&k code $&code"

  * TRIM SEARCH, at range k and then at the range kept
  if ((n ge range_first) & (n le range_last)) | ((n ge trim_first) & (n le trim_last))
    if one
      let trim[k] = trim[k] - bit[k]
    end
    if (n ne range_last) & (n ne trim_last)
      let bit[k] = bit[k]/2
      let trim[k] = trim[k] + bit[k]
    end
    if n eq range_last
      let result[k] = trim[k]
      let at_end[k] = ((trim[k] eq 0) & one) | ((trim[k] eq 31) & (one eq 0))
    end
  end

  * every sub-lane then searches its sign boundary at sub-lane 0's trim
  if n eq trim_last
    let trim_calibrated[k] = trim[k]
    let trim[k] = trim_calibrated[0]
  end

  * RANGE KEPT, when every range search is done
  if (n eq range_change) & (k eq 0)
    let kept = -1
    let r = 0
    while r < 4
      if at_end[r] eq 0
        if kept lt 0
          let kept = r
        else
          if abs(result[r] - 16) lt abs(result[kept] - 16)
            let kept = r
          end
        end
      end
      let r = r + 1
    end
    * with every search at an end, range 0 and its trim stay, and the failure is reported
    if kept lt 0
      let failed = 1
      let kept = 0
    end
    let kept_trim = result[kept]
  end
  if n eq range_change
    let trim[k] = 16
    let bit[k] = 16
    let level = supply*((kept eq 1) | (kept eq 3))
    alter vrange{$&k}_0 dc = $&level
    let level = supply*(kept ge 2)
    alter vrange{$&k}_1 dc = $&level
  end
  if (n eq trim_last) & (k eq 0)
    alter vcal dc = 0
  end

  * BISECTION
  if (n ge bisect_first) & (finished[k] eq 0)
    if pending[k]
      let at_high[k] = n
      let finished[k] = 1
    else
      if code ge target[k]
        let high[k] = probe[k]
        let high_seen[k] = 1
        let at_high[k] = n
      else
        let low[k] = probe[k]
        let low_seen[k] = 1
      end
      if (high[k] - low[k]) lt 1.01*resolution[k]
        if (high_seen[k] eq 0) & (high[k] lt outer_high[k])
          let high[k] = low[k] + width[k]
          if high[k] gt outer_high[k]
            let high[k] = outer_high[k]
          end
        else
          if (low_seen[k] eq 0) & (low[k] gt outer_low[k])
            let low[k] = high[k] - width[k]
            if low[k] lt outer_low[k]
              let low[k] = outer_low[k]
            end
          else
            let finished[k] = 1
          end
        end
      end
      * a boundary past the outer bracket gets one conversion at its end for the timing
      if finished[k] & (at_high[k] lt 0)
        let finished[k] = 0
        let pending[k] = 1
      end
    end
    if finished[k] & (search[k] eq 0)
      * own zero found: keep it and start the second search
      let zero_first[k] = (low[k] + high[k])/2
      let inside_first[k] = (low[k] gt outer_low[k]) & (high[k] lt outer_high[k])
      let at_high_first[k] = at_high[k]
      let high_first[k] = high[k]
      let search[k] = 1
      let target[k] = second_target[k]
      let low[k] = second_low[k]
      let high[k] = second_high[k]
      let outer_low[k] = second_outer_low[k]
      let outer_high[k] = second_outer_high[k]
      * sub-lane 0 searches below its first boundary, or above it from trim 24
      if k eq 0
        let low[0] = high_first[0] - 40m
        let high[0] = high_first[0]
        if trim[0] gt 23
          let low[0] = high_first[0] - resolution[0]
          let high[0] = low[0] + 40m
        end
      end
      let width[k] = high[k] - low[k]
      let resolution[k] = width[k]/second_steps[k]
      let low_seen[k] = 0
      let high_seen[k] = 0
      let at_high[k] = -1
      let pending[k] = 0
      let finished[k] = 0
      if k eq 0
        let trim_second = trim[0] + 8 - 16*(trim[0] gt 23)
        let trim[0] = trim_second
      end
    end
    if finished[k]
      let last_conversion[k] = n
    end
  end
  if (n ge trim_last) & (finished[k] eq 0)
    let probe[k] = (low[k] + high[k])/2
    if pending[k]
      let probe[k] = high[k]
    end
    let level = common + probe[k]
    alter vin{$&k} dc = $&level
  end

  * trim bits of sub-lane k
  let value = trim[k]
  let b = 0
  while b < 5
    let level = supply*((value - 2*floor(value/2)) gt 0.5)
    alter vtrim{$&k}_{$&b} dc = $&level
    let value = floor(value/2)
    let b = b + 1
  end

  let m = m + 1
  let k = k + 1
  if k eq 4
    let k = 0
    let n = n + 1
  end
  let running = (n lt bisect_limit) & ((finished[0] & finished[1] & finished[2] & finished[3]) eq 0)
  if running
    let moment = (4 + m)*unit + offset
    stop when time = $&moment
    resume
  end
end

* CALIBRATION
let trim_r0 = result[0]
let trim_r1 = result[1]
let trim_r2 = result[2]
let trim_r3 = result[3]
let range_kept = kept
let trim_kept = kept_trim
let trim_sublane0 = trim_calibrated[0]
let trim_sublane1 = trim_calibrated[1]
let trim_sublane2 = trim_calibrated[2]
let trim_sublane3 = trim_calibrated[3]
let cal_failed = failed
print trim_r0 trim_r1 trim_r2 trim_r3 range_kept trim_kept cal_failed
print trim_sublane0 trim_sublane1 trim_sublane2 trim_sublane3

* BOUNDARIES
* A boundary outside its outer bracket reads as the bracket's end, and is flagged, as is a search
* that ran out of conversions. The spread of the sign boundaries over the four sub-lanes is given
* in trim steps of sub-lane 0, the mean over the eight codes between its two searches.
let zero_mv = 1000*zero_first[0]
let code1_mv = 1000*(low[1] + high[1])/2
let code6_mv = 1000*(low[2] + high[2])/2
let code7_mv = 1000*(low[3] + high[3])/2
let zero_second_mv = 1000*(low[0] + high[0])/2
let trim_second_sublane0 = trim_second
let inside = (low gt outer_low) & (high lt outer_high) & finished & inside_first & search
let bracketed = inside[0] & inside[1] & inside[2] & inside[3]
let conversions = vecmax(last_conversion) + 1
let zero_sublane0_mv = 1000*zero_first[0]
let zero_sublane1_mv = 1000*zero_first[1]
let zero_sublane2_mv = 1000*zero_first[2]
let zero_sublane3_mv = 1000*zero_first[3]
let zero_spread_mv = 1000*(vecmax(zero_first) - vecmin(zero_first))
let trim_step_mv = abs(zero_second_mv - zero_mv)/8
let zero_spread_steps = 1e3
if trim_step_mv gt 0
  let zero_spread_steps = zero_spread_mv/trim_step_mv
end
print zero_mv code1_mv code6_mv code7_mv bracketed conversions
print zero_sublane0_mv zero_sublane1_mv zero_sublane2_mv zero_sublane3_mv
print trim_second_sublane0 zero_second_mv
print trim_step_mv zero_spread_mv zero_spread_steps

* TIME AND MARGIN
* Conversion at the upper end of each final bracket, just past its boundary, in both searches of
* every sub-lane: sampling edge (en rising) to the last arbiter output that rises, and from there
* to the edge of the bank clock that captures it. A search with no such conversion fails both
* rows.
let time_ns = 0
let margin_ps = 1e6
let j = 0
while j < 8
  let k = j - 4*floor(j/4)
  let timed = at_high[k]
  set label = ""
  if j < 4
    let timed = at_high_first[k]
    set label = "zero"
  end
  let time_k = 1e3
  let margin_k = -1e6
  if timed ge 0
    let sampled_at = (1 + k + 4*timed)*unit - 0.2*unit
    set enable = "xsub{$&k}.en"
    meas tran sampled when v($enable)=$&half rise=1 td=$&sampled_at
    let probe_at = sampled + 2*unit
    set select = "sel_{$&k}"
    meas tran selected find v($select) at=$&probe_at
    if selected > half
      set clock = "xsub{$&k}.clk_a"
    else
      set clock = "xsub{$&k}.clk_b"
    end
    meas tran captured when v($clock)=$&half rise=1 td=$&sampled
    let latest = sampled
    let i = 0
    while i < 7
      set arbiter = "xsub{$&k}.q{$&i}"
      meas tran final find v($arbiter) at=$&captured
      if final > half
        * The last rise before the bank clock. At ff the TDC clears its outputs through its lines
        * about 380 ps after rst, so an output of the previous conversion may still be high at
        * the sampling edge and falls just after it.
        meas tran decided when v($arbiter)=$&half rise=last from=$&sampled to=$&captured
        if decided > latest
          let latest = decided
        end
      end
      let i = i + 1
    end
    let time_k = (latest - sampled)*1e9
    let margin_k = (captured - latest)*1e12
  end
  echo "time_{$label}{$&k}_ns = $&time_k"
  echo "margin_{$label}{$&k}_ps = $&margin_k"
  if time_k > time_ns
    let time_ns = time_k
  end
  if margin_k < margin_ps
    let margin_ps = margin_k
  end
  let j = j + 1
end
* settings that change after the next sampling edge steer the conversion after the one read
if settings_lead_ps lt 50
  echo "settings change after the next sampling edge"
  let time_ns = 1e3
  let margin_ps = -1e6
end
print time_ns margin_ps

* REFERENCE
* vref against vtt at every sampling edge of the bisection, and its ripple from the first
let vref_error_mv = 0
let k = 0
while k < 4
  let n = bisect_first
  while n le last_conversion[k]
    let edge = (1 + k + 4*n)*unit - 0.2*unit
    set enable = "xsub{$&k}.en"
    meas tran sampled when v($enable)=$&half rise=1 td=$&edge
    meas tran reference find v(vref) at=$&sampled
    let error = 1000*abs(reference - common)
    if error > vref_error_mv
      let vref_error_mv = error
    end
    let n = n + 1
  end
  let k = k + 1
end
let start_time = (1 + 4*bisect_first)*unit
let end_time = time[length(time) - 1]
meas tran vref_high max v(vref) from=$&start_time to=$&end_time
meas tran vref_low min v(vref) from=$&start_time to=$&end_time
let vref_ripple_mv = 1000*(vref_high - vref_low)
print vref_error_mv vref_ripple_mv

* TIME AMPLIFIER RESET
* Every node of the time amplifier, and the VTC edges that drive it, against its reset level at
* each sampling edge after the first: falling stages and the fast select high, rising stages, the
* slow select and the VTC edges low. The worst node of all sub-lanes gives ta_reset_mv.
let edges = vector(4*bisect_limit)*0
let k = 0
while k < 4
  let n = range_first
  while n le last_conversion[k]
    let edge = (1 + k + 4*n)*unit - 0.2*unit
    set enable = "xsub{$&k}.en"
    meas tran sampled when v($enable)=$&half rise=1 td=$&edge
    let edges[k*bisect_limit + n] = sampled
    let n = n + 1
  end
  let k = k + 1
end
let ta_reset_mv = 0
compose rests values 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
let index = 0
foreach node start1 stop1 start3 stop3 start5 stop5 fast fastdummy start2 stop2 start4 stop4 slow slowdummy start stop
  let rest = supply*rests[index]
  let node_mv = 0
  let k = 0
  while k < 4
    set path = "xsub{$&k}.xta.$node"
    strcmp vtc_start "$node" "start"
    strcmp vtc_stop "$node" "stop"
    if ($vtc_start = 0) | ($vtc_stop = 0)
      set path = "xsub{$&k}.$node"
    end
    let n = range_first
    while n le last_conversion[k]
      let at_edge = edges[k*bisect_limit + n]
      meas tran level find v($path) at=$&at_edge
      let error = 1000*abs(level - rest)
      if error > node_mv
        let node_mv = error
      end
      let n = n + 1
    end
    let k = k + 1
  end
  echo "ta_reset_{$node}_mv = $&node_mv"
  if node_mv > ta_reset_mv
    let ta_reset_mv = node_mv
  end
  let index = index + 1
end
print ta_reset_mv
rusage all
.endc
.end
