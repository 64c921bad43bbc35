pingpong latch: both banks capture and hold with the set-up and hold of the sub-lane

* Each output sees one flip-flop D pin in the logic. The kit's standard-cell netlists
* are not supplied to benches, so a 0.42 um nfet and a 0.42 um pfet gate stand in for
* the D input of sky130_fd_sc_hd__dfxtp_1 (its input inverter has these sizes).
.subckt d_pin_load in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* SUPPLIES
vlatch vdd_latch 0 {vdd}
vload vdd_load 0 {vdd}

* BANK CLOCKS
* One 1 UI pulse per window, bank A and bank B in turn, 4 UI apart
vclk_a clk_a_source 0 pulse(0 {vdd} 3850p 50p 50p 575p 5000p)
vclk_b clk_b_source 0 pulse(0 {vdd} 6350p 50p 50p 575p 5000p)
rclk_a clk_a_source clk_a 300
rclk_b clk_b_source clk_b 300
cw_clk_a clk_a 0 6f
cw_clk_b clk_b 0 6f

* DATA
* Each bit holds its value from 125 ps before to 60 ps after its bank clock. In the
* first eight windows the inputs rest low, as the TDC outputs do between conversions.
* In the last eight they rest at the opposite value, so that both polarities are set up
* and held at the margins of a sub-lane.
vd0 d0_source 0 pwl(0 0 3725p 0 3775p {vdd} 3910p {vdd} 3960p 0 8725p 0 8775p {vdd} 8910p {vdd} 
+ 8960p 0 11225p 0 11275p {vdd} 11410p {vdd} 11460p 0 18725p 0 18775p {vdd} 18910p {vdd} 
+ 18960p 0 22625p 0 22675p {vdd} 23725p {vdd} 23775p 0 23910p 0 23960p {vdd} 26225p {vdd} 
+ 26275p 0 26410p 0 26460p {vdd} 28725p {vdd} 28775p 0 28910p 0 28960p {vdd} 31225p 0 
+ 31275p {vdd} 31410p {vdd} 31460p 0 33725p 0 33775p {vdd} 33910p {vdd} 33960p 0 36225p 0 
+ 36275p {vdd} 36410p {vdd} 36460p 0 38725p 0 38775p {vdd} 38910p {vdd} 38960p 0 41225p {vdd} 
+ 41275p 0 41410p 0 41460p {vdd})
rd0 d0_source d0 500
cw_d0 d0 0 2f
vd1 d1_source 0 pwl(0 0 3725p 0 3775p {vdd} 3910p {vdd} 3960p 0 6225p 0 6275p {vdd} 6410p {vdd} 
+ 6460p 0 11225p 0 11275p {vdd} 11410p {vdd} 11460p 0 16225p 0 16275p {vdd} 16410p {vdd} 
+ 16460p 0 18725p 0 18775p {vdd} 18910p {vdd} 18960p 0 22625p 0 22675p {vdd} 23725p {vdd} 
+ 23775p 0 23910p 0 23960p {vdd} 26225p {vdd} 26275p 0 26410p 0 26460p {vdd} 28725p 0 
+ 28775p {vdd} 28910p {vdd} 28960p 0 31225p {vdd} 31275p 0 31410p 0 31460p {vdd} 33725p {vdd} 
+ 33775p 0 33910p 0 33960p {vdd} 36225p {vdd} 36275p 0 36410p 0 36460p {vdd} 38725p 0 
+ 38775p {vdd} 38910p {vdd} 38960p 0 41225p {vdd} 41275p 0 41410p 0 41460p {vdd})
rd1 d1_source d1 500
cw_d1 d1 0 2f
vd2 d2_source 0 pwl(0 0 6225p 0 6275p {vdd} 6410p {vdd} 6460p 0 8725p 0 8775p {vdd} 8910p {vdd} 
+ 8960p 0 11225p 0 11275p {vdd} 11410p {vdd} 11460p 0 13725p 0 13775p {vdd} 13910p {vdd} 
+ 13960p 0 18725p 0 18775p {vdd} 18910p {vdd} 18960p 0 22625p 0 22675p {vdd} 23725p {vdd} 
+ 23775p 0 23910p 0 23960p {vdd} 26225p 0 26275p {vdd} 26410p {vdd} 26460p 0 28725p 0 
+ 28775p {vdd} 28910p {vdd} 28960p 0 31225p {vdd} 31275p 0 31410p 0 31460p {vdd} 33725p {vdd} 
+ 33775p 0 33910p 0 33960p {vdd} 36225p 0 36275p {vdd} 36410p {vdd} 36460p 0 38725p 0 
+ 38775p {vdd} 38910p {vdd} 38960p 0 41225p 0 41275p {vdd} 41410p {vdd} 41460p 0)
rd2 d2_source d2 500
cw_d2 d2 0 2f
vd3 d3_source 0 pwl(0 0 3725p 0 3775p {vdd} 3910p {vdd} 3960p 0 13725p 0 13775p {vdd} 
+ 13910p {vdd} 13960p 0 16225p 0 16275p {vdd} 16410p {vdd} 16460p 0 18725p 0 18775p {vdd} 
+ 18910p {vdd} 18960p 0 22625p 0 22675p 0 23725p 0 23775p {vdd} 23910p {vdd} 23960p 0 
+ 26225p {vdd} 26275p 0 26410p 0 26460p {vdd} 28725p 0 28775p {vdd} 28910p {vdd} 28960p 0 
+ 31225p {vdd} 31275p 0 31410p 0 31460p {vdd} 33725p 0 33775p {vdd} 33910p {vdd} 33960p 0 
+ 36225p {vdd} 36275p 0 36410p 0 36460p {vdd} 38725p {vdd} 38775p 0 38910p 0 38960p {vdd} 
+ 41225p 0 41275p {vdd} 41410p {vdd} 41460p 0)
rd3 d3_source d3 500
cw_d3 d3 0 2f
vd4 d4_source 0 pwl(0 0 3725p 0 3775p {vdd} 3910p {vdd} 3960p 0 11225p 0 11275p {vdd} 
+ 11410p {vdd} 11460p 0 18725p 0 18775p {vdd} 18910p {vdd} 18960p 0 21225p 0 21275p {vdd} 
+ 21410p {vdd} 21460p 0 22625p 0 22675p 0 23725p 0 23775p {vdd} 23910p {vdd} 23960p 0 26225p 0 
+ 26275p {vdd} 26410p {vdd} 26460p 0 28725p 0 28775p {vdd} 28910p {vdd} 28960p 0 31225p 0 
+ 31275p {vdd} 31410p {vdd} 31460p 0 33725p 0 33775p {vdd} 33910p {vdd} 33960p 0 36225p {vdd} 
+ 36275p 0 36410p 0 36460p {vdd} 38725p 0 38775p {vdd} 38910p {vdd} 38960p 0 41225p 0 
+ 41275p {vdd} 41410p {vdd} 41460p 0)
rd4 d4_source d4 500
cw_d4 d4 0 2f
vd5 d5_source 0 pwl(0 0 3725p 0 3775p {vdd} 3910p {vdd} 3960p 0 8725p 0 8775p {vdd} 8910p {vdd} 
+ 8960p 0 11225p 0 11275p {vdd} 11410p {vdd} 11460p 0 16225p 0 16275p {vdd} 16410p {vdd} 
+ 16460p 0 22625p 0 22675p {vdd} 23725p {vdd} 23775p 0 23910p 0 23960p {vdd} 26225p {vdd} 
+ 26275p 0 26410p 0 26460p {vdd} 28725p {vdd} 28775p 0 28910p 0 28960p {vdd} 31225p {vdd} 
+ 31275p 0 31410p 0 31460p {vdd} 33725p 0 33775p {vdd} 33910p {vdd} 33960p 0 36225p 0 
+ 36275p {vdd} 36410p {vdd} 36460p 0 38725p {vdd} 38775p 0 38910p 0 38960p {vdd} 41225p {vdd} 
+ 41275p 0 41410p 0 41460p {vdd})
rd5 d5_source d5 500
cw_d5 d5 0 2f
vd6 d6_source 0 pwl(0 0 3725p 0 3775p {vdd} 3910p {vdd} 3960p 0 6225p 0 6275p {vdd} 6410p {vdd} 
+ 6460p 0 11225p 0 11275p {vdd} 11410p {vdd} 11460p 0 13725p 0 13775p {vdd} 13910p {vdd} 
+ 13960p 0 16225p 0 16275p {vdd} 16410p {vdd} 16460p 0 22625p 0 22675p {vdd} 23725p {vdd} 
+ 23775p 0 23910p 0 23960p {vdd} 26225p {vdd} 26275p 0 26410p 0 26460p {vdd} 28725p {vdd} 
+ 28775p 0 28910p 0 28960p {vdd} 31225p 0 31275p {vdd} 31410p {vdd} 31460p 0 33725p {vdd} 
+ 33775p 0 33910p 0 33960p {vdd} 36225p 0 36275p {vdd} 36410p {vdd} 36460p 0 38725p {vdd} 
+ 38775p 0 38910p 0 38960p {vdd} 41225p {vdd} 41275p 0 41410p 0 41460p {vdd})
rd6 d6_source d6 500
cw_d6 d6 0 2f

* LATCH AND LOADS
xbank d0 d1 d2 d3 d4 d5 d6 clk_a clk_b a0 a1 a2 a3 a4 a5 a6 b0 b1 b2 b3 b4 b5 b6 vdd_latch 0 pingpong_latch
xla0 a0 vdd_load 0 d_pin_load
xla1 a1 vdd_load 0 d_pin_load
xla2 a2 vdd_load 0 d_pin_load
xla3 a3 vdd_load 0 d_pin_load
xla4 a4 vdd_load 0 d_pin_load
xla5 a5 vdd_load 0 d_pin_load
xla6 a6 vdd_load 0 d_pin_load
xlb0 b0 vdd_load 0 d_pin_load
xlb1 b1 vdd_load 0 d_pin_load
xlb2 b2 vdd_load 0 d_pin_load
xlb3 b3 vdd_load 0 d_pin_load
xlb4 b4 vdd_load 0 d_pin_load
xlb5 b5 vdd_load 0 d_pin_load
xlb6 b6 vdd_load 0 d_pin_load

.tran 2p 46375p

.control
run
let half = v(vdd_latch)[0] / 2
let ui = 625p

* CAPTURE, HOLD AND CLOCK TO OUTPUT
* The expected bit is the input at the bank clock's mid-swing. Every output is checked
* 0.5 UI after its bank clock and again just before that bank's next clock, 8 UI later,
* after the other bank and the inputs have moved.
* A measure that fails leaves its vector as it was, so each is preset to -1 and every time
* that stays negative, or level below -0.5 V, is counted. No figure is printed while one is missing.
let missing = 0
let capture_errors = 0
let clk_to_q = 0
let transitions = 0
let w = 0
repeat 16
  let bank = w - 2 * floor(w / 2)
  let pulse = floor(w / 2) + 1
  let t_clock = -1
  if bank = 0
    meas tran t_clock when v(clk_a)=$&half rise=$&pulse
  else
    meas tran t_clock when v(clk_b)=$&half rise=$&pulse
  end
  let missing = missing + (t_clock lt 0)
  let t_early = t_clock + 0.5 * ui
  let t_late = t_clock + 8 * ui - 20p
  let i = 0
  repeat 7
    if bank = 0
      set out = a$&i
    else
      set out = b$&i
    end
    let data = -1
    let before = -1
    let early = -1
    let late = -1
    meas tran data find v(d$&i) at=$&t_clock
    meas tran before find v($out) at=$&t_clock
    meas tran early find v($out) at=$&t_early
    meas tran late find v($out) at=$&t_late
    let missing = missing + (data lt -0.5) + (before lt -0.5) + (early lt -0.5) + (late lt -0.5)
    let bit = data gt half
    if (early gt half) ne bit
      let capture_errors = capture_errors + 1
    end
    if (late gt half) ne bit
      let capture_errors = capture_errors + 1
    end
    * clock to output only where the output did move to its bit
    if ((before gt half) ne bit) * ((early gt half) eq bit)
      let t_out = -1
      meas tran t_out when v($out)=$&half cross=1 from=$&t_clock
      let missing = missing + (t_out lt 0)
      let delay = t_out - t_clock
      let clk_to_q = (clk_to_q gt delay) * clk_to_q + (clk_to_q le delay) * delay
      let transitions = transitions + 1
    end
    let i = i + 1
  end
  let w = w + 1
end
let clk_to_q_ps = clk_to_q / 1p

* ENERGY
* Four sub-lanes share the 1.6 Gb/s, so one latch pair carries 0.4 Gb/s.
* Measured over the eight windows with TDC-like inputs.
let i_latch = 0
meas tran i_latch avg i(vlatch) from=2625p to=22625p
let missing = missing + (i_latch ge 0)
let energy_pj_per_bit = -i_latch * 2 * half / 0.4e9 / 1p

echo "missing_measures = $&missing"
if missing = 0
  echo "capture_errors = $&capture_errors"
  echo "clk_to_q_ps = $&clk_to_q_ps"
  echo "output_transitions = $&transitions"
  echo "energy_pj_per_bit = $&energy_pj_per_bit"
end
.endc

.end
