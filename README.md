# hebtime-rx

hebtime-rx is receiver IP in SKY130 for a 1.6 Gb/s single-ended die-to-die lane between chiplets on a silicon interposer, at 1.8 V ± 5 % from −40 to 125 °C.
It converts the terminated pad voltage into time in four quarter-rate sub-lanes, each with a voltage-to-time converter (VTC), a 1X/NX inverter time amplifier (N = 4) and a three-bit, seven-stage Vernier TDC with arbiters.
A forwarded 800 MHz clock gives the four 400 MHz sampling phases through a receive buffer, a 6-bit register-set delay and a divide-by-two quadrature generator.
Logic at 100 MHz captures the ping-pong banks, decodes the thermometer codes and decides each 16-bit word with a loop-unrolled DFE of sixteen thresholds.
The technique follows the time-based receiver of Chiu, Liu, Tang and Kim ("A 2.1 pJ/bit, 8 Gb/s Ultra-Low Power In-Package Serial Link Featuring a Time-based Front-end and a Digital Equalizer", conference slides), ported from 65 nm at 8 Gb/s to SKY130 at 1.6 Gb/s.

```
 far end (bench)                 interposer, 4 mm              hebtime-rx
 PRBS-15 -> tx_driver --+--[ aggressor  ]--+
 PRBS-15 -> tx_driver --+--[ victim     ]--+-- rx_pad --+--> sub-lane 0..3: vtc -> time_amp -> tdc -> pingpong_latch ==> logic
 PRBS-15 -> tx_driver --+--[ aggressor  ]--+            |    ^ phase k, trim[4:0], cal, level shift  (56 bits)      (capture,
 800 MHz -> tx_driver ----[ clock line ]----- rx_pad ---+- clk_rx_buffer -> clk_delay -> quad_divider -> phases 0..3    DFE,
                                                                              ^ delay code      word_divider -> clk200, clk100   registers)
```

## Results

All figures below are transistor figures of the schematic (every block with junction areas and estimated wire loads, no layout extracted yet) or figures of the model, and each names the bench that made it.
Unless a row says otherwise they come from `signoff run signoff/hebtime_rx.toml` on a clean clone of commit 15755be (the CI command, eight jobs at once, 2026-12-21), read from each bench's own log in that run. The lane, model, conversion, vtc and offset rows depend on the VTC, whose track and hold and bias resistor changed after that run, so they come from `signoff sim signoff/hebtime_rx.toml BENCH --corner C` runs of 2026-12-21 on the circuits of commit 5076fa0, three lanes at once beside other benches.
The lane runs all eleven leaf cells as transistors, with the logic in d_cosim, on the settings that the RTL found when trained on the model at the same corner.

| Row | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status |
|---|---|---|---|---|---|
| lane bit errors (lane_errors_typical, lane_errors), lane | 0 | 0 | 0 | 0 | met |
| bits compared (lane_bits), lane | ≥ 127 | 128 | 128 | 128 | met |
| quieter neighbour's transitions (lane_neighbours), lane | ≥ 40 | 63 | 63 | 64 | met |
| receiver energy (rx_energy), lane | ≤ 10 pJ/bit at tt | 7.61 | 7.07 | 8.38 | met at tt |
| energy of the victim's and the forwarded clock's drivers together (driver_energy), lane | reported | 2.24 | 1.82 | 2.84 | reported |
| model eye height against the lane's (model_agreement), lane | ±20 % | −0.7 % | +7.9 % | −0.7 % | met |
| model eye width at 1e-12 (model_eye_width), model | ≥ 0.30 UI | 0.875 | 0.859 | 0.891 | met |
| model eye height at 1e-12 (model_eye_height), model | ≥ 60 mV | 229 | 196 | 256 | met |
| noise and jitter the model assumes (model_noise, model_jitter), model, hold, ramp, time amplifier and arbiter | reported | 2.08 mV, 1.46 ps | 2.68 mV, 2.41 ps | 1.84 mV, 0.85 ps | reported |
| time-amplifier gain, 10 to 60 ps (ta_gain), ta | 3.5 to 5.5 | 4.22 to 4.75 | 4.45 to 4.83 | 3.83 to 5.24 | met |
| time-amplifier nonlinearity (ta_nonlinearity), ta | < 10 % | 4.2 | 2.2 | 4.6 | met |
| TDC missing codes (tdc_missing_codes), tdc | 0 | 0 | 0 | 0 | met |
| TDC DNL of inner codes, 0.5 ps resolution (tdc_dnl), tdc | ±0.7 LSB | −0.04 to +0.03 | −0.03 to +0.04 | −0.03 to +0.03 | met |
| conversion time (conversion_time), conversion | ≤ 2.1 ns | 1.58 ns | 1.97 ns | 1.25 ns | met |
| last decision to bank clock (conversion_margin, project), conversion | ≥ 50 ps | 627 ps | 340 ps | 878 ps | met |
| sign boundary after calibration (conversion_zero, project), conversion | ±8 mV | +1.4 mV | +0.2 mV | +2.3 mV | met |
| spread of the sign boundary over four sub-lanes at one trim (conversion_zero_spread, project), conversion | ≤ 1 trim step | 0 | 0.29 | 0.12 | met |
| ramp range that calibration keeps against the chain's centre (conversion_range_kept, project), conversion | 1 or 2 | 1 | 1 | 1 | met |
| code 1 to 2 and 5 to 6 boundaries (conversion_code1, conversion_code6, project), conversion | ≥ −60, ≤ +60 mV | −29.1, +33.4 | −29.9, +39.6 | −26.0, +26.8 | met |
| VTC trim step at the kept range (vtc_trim_step, project), vtc | ≤ 3 mV | 2.30 | 2.12 | 2.35 | met |
| VTC trim reach (vtc_trim_reach_low, vtc_trim_reach_high, project), vtc | ≤ −45, ≥ +45 mV | −36.9, +34.5 | −36.8, +28.8 | −35.4, +37.4 | missed, pending |
| VTC level shifts (vtc_shift_up, vtc_shift_down, project), vtc | ≥ +120, ≤ −120 mV | +137.8, −138.9 | +134.2, −129.2 | +135.5, −142.9 | met |
| VTC range kept at a 33 ps stand-in, lead monotonic from −200 to +200 mV at the kept and every range (vtc_range_kept, vtc_monotonic, vtc_monotonic_every_range, project), vtc | 1 or 2, 1, 1 | 2, 1, 1 | 2, 1, 1 | 1, 1, 1 | met |
| shift of the sign boundary after +200 mV against after −200 mV (vtc_history, project), vtc | ±2.5 mV | +0.04 | +1.76 | +0.03 | met |
| logic bench (logic_failures, logic_cases, logic_unknown_outputs), logic, RTL | 0, ≥ 4, 0 | 0 failures, 8 cases, 0 unknown | | | met |
| offset after trim (offset_trimmed), offset, 10 mismatch samples a corner | ±8 mV | +0.09 to +1.85 | −0.68 to +3.31 | +1.97 to +4.54 | met |
| mean offset after trim (offset_trimmed_centre, project), offset, the same samples | ±1.45 mV | +0.96 | +1.28 | +3.11 | sign-off judges tt only (met in the clean-clone run of afd13f2); ss and ff from `signoff sim`, ff missed and listed (offset_centre_corners) |
| offset before trim (offset_untrimmed), offset, the same samples | reported | −8.4 to +12.8 | −5.9 to +4.9 | −15.4 to +5.1 | reported |
| clock path, latches and pads (pads_*, clk_buffer_*, clk_delay_*, clock_chain_*, pingpong_capture, project) | see `signoff/hebtime_rx.toml` | met | clk_delay_duty 63.1 % at code 63 and clock_chain_phase_spacing 0.042 UI missed, pending | met | clock_chain_* figures hold for that bench's symmetric clock source at rx_pad. With the clock through tx_driver and the interposer's clock line, as in the product, the phase spacing fails the 0.04 UI row at ff_n40C_1v89 (scratch deck, no row measures it, listed with clock_chain_phase_spacing on `signoff/pending`) |
| flow rows | | | | | not built yet |

The transistor lane prints its CPU time: 1177, 1192 and 1358 CPU-s at tt, ss and ff for about 180 UI, with three lanes and other benches on the machine, against a budget of 600 s (listed on `signoff/pending`).
The model's rates are estimates, with the Gaussian noise and jitter it states, and the trained thresholds converted to millivolts through the measured voltage-to-code curves.
Transient simulation in ngspice is noiseless, so an error-free lane run shows the bits it compared and proves no error rate.
The offset bench runs the logic's range and trim search on one sub-lane with its real loads and vref path, ten mismatch samples a corner, in CI (31 conversions and 58 to 138 s a sample, 90 s on average, with six jobs at once). Sign-off notes that an operating point of the offset bench converged only through ngspice's transient fallback; the bench sets nodesets on its clocks, and a run that starts with en high prints no offset, so its row would fail.
Three faults are planted: `ta_nx_pulldown_1x` (caught by ta_gain), `logic_trim_search_sign` (caught by logic_failures) and `model_ramp_capacitor_width`, which loads the VTC's input ramp with 20 fF of wire instead of 1 fF. The last is not caught and is listed on `signoff/pending`: the model bench read an eye height of 26.9 mV at tt under it, but stopped at ss_125C_1v71 because the time amplifier gave no stop edge in a conversion, and sign-off counts a stopped run as no catch (clean-clone .ci/run of afd13f2). 12 fF left the eye at 108.9 mV (tt) and 72.4 mV (ss), 16 fF read 5.4 mV at ss and stopped at tt, and 14, 18 and 24 fF stopped the bench at one corner (`signoff sim`, 2026-12-21).
What is not met yet stands in `signoff/pending`, which CI prints.

![Channel loss and crosstalk](doc/plots/channel_loss.png)
![Model eye and bathtub, tt](doc/plots/model_eye_tt.png)

The model eye and bathtub (`model/plot_eye.py`), the training trace (`benches/logic/plot_trace.py`) and the sampled lane eye in `doc/plots/lane_eye.png` (`benches/plot_eye.py`) come from the lane bench at tt_27C_1v80 in the clean-clone sign-off run of commit 3d59e3a: its model run (model and RTL on schematic block data) and its transistor run.

![Training trace](doc/plots/training_trace.png)

## Using it

Two commands on a fresh machine (after `.ci/run` has installed the Python packages):

```
make lane       # model bench, training and the whole transistor lane at the typical corner
make test       # unit tests, then signoff run on every configuration in signoff/
make lane-step  # the lane's half-step check (outside CI)
make crossed    # block benches at crossed corners (outside CI)
```

The project needs these tools, all present on the machine image: `signoff` (the sign-off command), ngspice 45 with d_cosim, Verilator, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. cocotb, NumPy, SciPy, Matplotlib and scikit-rf come from PyPI.
Sign-off is `signoff run signoff/hebtime_rx.toml`.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, kit devices and estimated wire loads only; `sublane.spice` and `receiver.spice` are parents that decks include |
| `benches/` | ngspice decks of the blocks, the model bench `model_bench.py` and its block decks in `model_blocks/`, the lane bench `lane.py` and its measurements, the cocotb training harness and logic bench in `logic/`, the co-simulation wrapper in `cosim/`, bench-side stand-ins in `behavioural/`, and configurations of runs outside CI (`lane_step.toml`, `crossed/`) |
| `rtl/` | synthesisable SystemVerilog of the receiver logic (`doc/logic.md`) |
| `model/` | device sizing tables and their generator, the interposer channel generator, the NumPy front-end and statistical-eye model (`doc/model.md`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests (pytest), RTL testbenches, test inputs in `tests/cases/` |
| `doc/` | design review findings, design notes (`doc/notes/`), plots |

## Blocks

Figures at the typical corner (tt_27C_1v80) come from each block's own bench, run with `signoff sim signoff/hebtime_rx.toml BENCH --corner tt_27C_1v80` on the schematic (transistors with junction areas and estimated wire loads), in the runs named in `doc/notes/` or in the clean-clone sign-off run of the Results.

| Cell | Function | Bench | Figures at tt (schematic) |
|---|---|---|---|
| `rx_pad` | 100 Ω kit poly termination to VTT, kit ESD diodes, vref through about 1 kΩ into 9.7 pF of MIM (10 ns), which takes the four VTCs' kickback | `pads`, `conversion` | 297 mV pp swing, 100.4 Ω, 99.7 fF without the 50 fF bump (first lane's pads run); vref 0.20 (tt), 0.50 (ss) and 0.28 mV (ff) off at a sampling edge with four sub-lanes (conversion bench) |
| `tx_driver` | far-end series-resistor driver (bench side), high impedance when disabled | `pads` | 521 Ω up, 502 Ω down |
| `vtc` | track-and-hold on vin and vref, held nodes boosted by a MIM plate once the switches open, an nmos pair on one common tail from `vtc_bias` discharging two light ramps into threshold inverters, 2-bit tail range, 5-bit trim and lvl_up/lvl_dn as MIM-unit steps on the held nodes, cal | `vtc` | at tt, range 1 kept by calibration, 0.294 ps/mV at the stand-in range 2, trim step 2.30 mV, trim reach −36.9 to +34.5 mV, level shifts +137.8 and −138.9 mV, start and stop edges from −200 to +200 mV at every range, memory of the input before +0.04 mV, clock to stop 365 ps, 2.68 pJ a conversion (`doc/notes/vtc-third-cut.md`, `doc/notes/vtc-track-memory.md`) |
| `vtc_bias` | 19 um high-po resistor into an 8/1 um diode nfet, 40 MIM units of decoupling | `vtc` | tail bias, one inside each VTC, roughly 50 uA at tt |
| `time_amp` | 1X/NX inverter lines, N = 4, fast until the start edge switches both lines to slow; the first stage of each line (`time_amp_first`) has a 2.5 um reset pull-up released two gates after en | `ta` | gain 4.22 to 4.75 over 10 to 60 ps, nonlinearity 4.2 % (schematic, tt, 2026-12-21), fed through the VTC's threshold inverters and loaded by the TDC's start head and stage 0 (`doc/notes/time_amp-reset.md`) |
| `tdc` | seven Vernier stages with NAND arbiters, thresholds from the drawn gain (G = 4.4) | `tdc` | LSB 27.67 ps, DNL −0.04 to +0.03 LSB at 0.5 ps resolution into pingpong_latch, no missing code |
| `pingpong_latch` | fourteen 12-transistor flip-flops with one clock pair a bank, banks A and B | `pingpong` | no capture error, clock to q 185 ps |
| `timing_gen` | conversion window, bank clocks delayed through two replicas of the time amplifier's slow stage and ended when the next window opens, TDC reset from the bank clocks, bank select retimed from clk200 | `clock_chain`, `conversion` | bank clock 2178 ps after en at tt and 2288 ps at ss_n40C_1v71, reset 80 to 130 ps after it, no bank-order error (`doc/notes/timing_gen-bank-clock-delay.md`) |
| `clk_rx_buffer` | AC-coupled self-biased inverter and restoring stages | `clk_buffer` | duty cycle 50.2 %, 216 ps |
| `clk_delay` | 34-inverter line with 63 unary switched loads, code latched while the input is low | `clk_delay` | range 2.90 UI, measured steps 0.034 to 0.049 UI, means 0.042 and 0.051 UI over codes 1 to 31 and 33 to 62, duty 49.6 to 50.1 % (`doc/notes/clk_delay-bench-cost.md`) |
| `quad_divider` | master-slave divide-by-two, four 400 MHz phases | `clock_chain` | phase spacing within 0.012 UI of 1 UI, from a symmetric clock source at rx_pad through clk_rx_buffer and clk_delay at code 32. With the clock through tx_driver and the clock line it fails the 0.04 UI row at ff_n40C_1v89 |
| `reference_divider` | three true single-phase divide-by-two stages on clk_rx_buffer's output, ahead of clk_delay | `lane` | 100 MHz clk_reference for the logic's clock watchdog, divides by eight from the first periods at tt, ss, ff and ss_n40C_1v71 (scratch deck, `doc/notes/logic-clock-watchdog.md`) |
| `word_divider` | clk200 and clk100 from phase 0, rising edges aligned | `clock_chain` | rising-edge skew 3.9 ps |
| `sublane`, `receiver` | parents that decks include | `lane` | see Results |

Each design failure met on the way has a short note in `doc/notes/`.

## Changes from the published design

| Change | Reason |
|---|---|
| 1.6 Gb/s in four quarter-rate sub-lanes instead of 8 Gb/s | SKY130 inverter delays are several times those of 65 nm |
| three-bit, seven-stage TDC instead of four bits | one code near 15 mV over ±60 mV fits the conversion window at the slow corner |
| time-amplifier gain centred at 4.5 rather than N + 1 = 5 | wire loads and the mode switch pull the gain down, and the TDC thresholds follow the drawn gain once |
| track-and-hold ahead of the ramps | the sampling instant is set by the switch, not by the ramp's threshold crossing |
| 5-bit reference-side trim, lvl_up and lvl_dn | offset calibration and threshold training of a DFE whose data levels lie beyond the TDC's range |
| DFE loop closed once per word | sixteen chained selections do not fit one 10 ns word clock at the slow corner |
| A and B banks captured on opposite clk200 edges | one edge cannot take all eight banks across clock-tree latency |
| 2-bit ramp range chosen by calibration | the lvt ramp device at mid-rail moves far more over the corners than the TDC's inverters, so one ramp cannot place the sign boundary within the trim's reach at every corner |
| vref filter of about 1 kΩ into 9.7 pF | four VTCs kick the shared reference at every conversion |
| bank clocks delayed after the conversion window, through replicas of the time amplifier's slow stage | the last arbiter decision at the slow corner comes after the end of a 3 UI window, and a delay of plain inverters gets faster in the cold while the chain gets slower |
| clock watchdog on the receive buffer's clock divided by eight | the logic's own clocks pass through the register-set delay that training moves, so a code that stopped them would freeze training |
| training sequencer with range and trim search, phase sweep and level-shift threshold training | the published DFE compares the TDC output with predetermined weights ("Digital DFE"), and here the receiver finds its own settings on its own PRBS |
