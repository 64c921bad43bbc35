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

All figures below come from one `signoff run signoff/hebtime_rx.toml` on a clean clone (the CI command, run at the end of the first lane's work) and are transistor figures of the schematic: every block with junction areas and estimated wire loads, no layout extracted yet. The lane ran all eleven leaf cells as transistors with the logic in d_cosim, 272 UI a corner.

| Row | Limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status |
|---|---|---|---|---|---|
| lane bit errors (lane_errors_typical, lane_errors) | 0 | 0 | 0 | 31 | met at tt and ss, open at ff |
| bits compared (lane_bits) | ≥ 127 | 144 | 128 | 144 | met |
| data rate (lane_rate) | ≥ 1.6 Gb/s | 1.6 | 1.6 | 1.6 | met |
| quieter neighbour's transitions (lane_neighbours) | ≥ 40 | 73 | 62 | 73 | met |
| receiver energy (rx_energy) | ≤ 10 pJ/bit at tt | 6.07 | 5.57 | 6.54 | met |
| driver energy (driver_energy, reported) | none | 2.22 | 1.82 | 2.83 | reported |
| time-amplifier gain, 10 to 60 ps (ta_gain) | 3.5 to 5.5 | 4.24 to 4.80 | 4.48 to 4.84 | 3.87 to 5.27 | met |
| time-amplifier nonlinearity (ta_nonlinearity) | < 10 % | 4.4 | 2.0 | 4.6 | met |
| TDC missing codes (tdc_missing_codes) | 0 | 0 | 0 | 0 | met |
| TDC DNL of inner codes (tdc_dnl) | ±0.7 LSB | −0.06 to +0.08 | ±0.03 | −0.07 to +0.01 | met |
| conversion time (conversion_time) | ≤ 2.1 ns | 1.58 | 2.01 | stages 5 and 6 never fire | open at ff |
| model, offset, logic and flow rows | | | | | not built yet |

The tt lane sampled 0.20 UI after the data transitions at the pad with delay code 32 (the reset value, untrained), and the sampled eye at the VTC input was 187 mV high (`doc/plots/lane_eye.png`). At ff the VTC gives about a third of its tt gain (0.155 against 0.428 ps/mV in the `vtc` bench), the conversion chain puts the sign boundary near +80 mV (`conversion` bench), and the lane makes errors. Each lane corner took 1300 to 1660 s of CPU over two such runs, far over the 240 s budget, and the whole CI run took about 30 minutes on 8 cores.

![Channel loss and crosstalk](doc/plots/channel_loss.png)
![Sampled eye at the VTC input, tt lane](doc/plots/lane_eye.png)

Every figure names the bench and corner that made it and whether it comes from transistors (schematic), the model, or RTL.
Transient simulation in ngspice is noiseless, so an error-free lane run shows the bits it compared and proves no error rate.
What is not met yet stands in `signoff/pending`, which CI prints.

## Using it

Two commands on a fresh machine (after `.ci/run` has installed the Python packages):

```
make lane    # the whole transistor lane at the typical corner, through signoff
make test    # unit tests, then signoff run on every configuration in signoff/
```

The project needs these tools, all present on the machine image: `signoff` (the sign-off command), ngspice 45 with d_cosim, Verilator, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`.
Sign-off is `signoff run signoff/hebtime_rx.toml`.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a block, kit devices and estimated wire loads only; `sublane.spice` and `receiver.spice` are parents that decks include |
| `benches/` | ngspice decks of the blocks, the lane bench `lane.py` and its measurements, the co-simulation wrapper in `cosim/`, and bench-side stand-ins in `behavioural/` |
| `rtl/` | synthesisable SystemVerilog of the receiver logic (`doc/logic.md`) |
| `model/` | device sizing tables and their generator, the interposer channel generator |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests (pytest), RTL testbenches, test inputs in `tests/cases/` |
| `doc/` | design review findings, design notes (`doc/notes/`), plots |

## Blocks

Figures at the typical corner (tt_27C_1v80) come from each block's own bench, run with `signoff sim signoff/hebtime_rx.toml BENCH --corner tt_27C_1v80` on the schematic (transistors with junction areas and estimated wire loads).

| Cell | Function | Bench | Figures at tt (schematic) |
|---|---|---|---|
| `rx_pad` | 100 Ω kit poly termination to VTT, kit ESD diodes, vref through a 10.4 kΩ and 1 pF filter | `pads` | 297 mV pp swing, 100.4 Ω, 99.7 fF without the 50 fF bump |
| `tx_driver` | far-end series-resistor driver (bench side), high impedance when disabled | `pads` | 521 Ω up, 502 Ω down |
| `vtc` | track-and-hold on vin and vref, two starved-inverter ramps, 5-bit reference-side trim, lvl_up and lvl_dn, cal | `vtc` | lead 34.7 ps at 0 mV, 0.428 ps/mV over ±30 mV, trim step 2.98 mV, trim range −48.4 to +44.0 mV, 1.16 pJ a conversion |
| `time_amp` | 1X/NX inverter lines, N = 4, fast until the start edge switches both lines to slow | `ta` | gain 4.24 to 4.80 over 10 to 60 ps, nonlinearity 4.4 %, 0.83 pJ a conversion |
| `tdc` | seven Vernier stages with NAND arbiters, thresholds from the drawn gain (G = 4.4) | `tdc` | LSB 27.7 ps, DNL −0.06 to +0.08 LSB, no missing code, 1.52 pJ a conversion |
| `pingpong_latch` | fourteen static flip-flops, banks A and B | `pingpong` | no capture error, clock to q 218 ps |
| `timing_gen` | conversion window, TDC reset, bank clocks, bank select retimed from clk200 | `clock_chain` | hold margin 197 ps, no bank-order error |
| `clk_rx_buffer` | AC-coupled self-biased inverter and restoring stages | `clk_buffer` | duty cycle 50.2 %, 216 ps |
| `clk_delay` | 34-inverter line with 63 unary switched loads, code latched while the input is low | `clk_delay` | range 2.91 UI, largest step 0.049 UI |
| `quad_divider` | master-slave divide-by-two, four 400 MHz phases | `clock_chain` | phase spacing within 0.0038 UI of 1 UI |
| `word_divider` | clk200 and clk100 from phase 0, rising edges aligned | `clock_chain` | rising-edge skew 3.9 ps |
| `sublane`, `receiver` | parents that decks include | `lane` | see Results |

The conversion chain (`conversion` bench) ends its last arbiter decision within 1.575 ns at tt and 2.012 ns at ss_125C_1v71.
At ff_n40C_1v89 the chain never reaches stages 5 and 6, so the conversion row fails there (listed in `signoff/pending`).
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
