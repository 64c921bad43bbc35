# Lane bench

The lane bench sends PRBS-15 at 1.6 Gb/s from four far-end drivers through the interposer channel into the receiver, with the logic inside ngspice, and compares 128 decided bits with those sent. `benches/lane.py` is the second bench of the model script. At its corner it first runs the model bench (`run_model` in `benches/model_bench.py`), which measures the blocks, trains the RTL on the model and writes the lane settings file into the run folder. It then runs the transistor lane with those settings, replays the logic on the recorded banks, and measures the result with `benches/lane_measure.py`.

## Deck

- Far end: four `tx_driver` cells (aggressor, victim, aggressor, clock), each fed by a PWL source with 50 ps edges through 50 ohm. The victim and the clock driver sit on `vdd_tx`, the two aggressors on their own supply. The victim and the aggressors carry independent PRBS-15 (x^15 + x^14 + 1) from fixed seeds (victim 0x1A7F, aggressors 0x2D41 and 0x6C05, as in the model). The clock toggles at every UI boundary, and the delay code of `clk_delay` places the sampling point.
- Channel: `model/channel.py` writes the `interposer` and `bump` subcircuits into the run folder, and a bump is placed at both ends of every line. The aggressors end in `rx_pad` cells of their own lanes, on a separate VTT.
- Receiver: `circuits/receiver.spice` on `vdd_rx`, with VTT at half the supply from its own source. Its ports are connected by name, so a port that the deck does not know stops the bench. Each of the 56 bank outputs is loaded by the two transistors of the input inverter of `sky130_fd_sc_hd__dfxtp_1`, copied from the PDK, on their own supply.
- Logic: the Verilator library `build/cosim/lane_cosim.so` in d_cosim, with 10 ps adc_bridge delays and 50 ps dac_bridge edges. It drives the trims, the ramp ranges, the delay code, cal and the level shifts. `rst_n` is released at 0.5 ns and the dividers' `rst` at 8.75 ns.

The transient runs with KLU, device bypass, a 10 ps largest step, node and current tolerances of 1 mV and 1 nA (vntol, abstol), and trtol at the analog default of 7, which XSPICE devices would otherwise lower to 1. The note on the lane's CPU time gives the runs behind these settings. Only the supply currents, the pad, vref, the four sub-lanes' `en`, the word clocks, the logic's data outputs and the 56 bank nets are saved. The data outputs and banks are written again on a 10 ps grid.

## Stand-ins

`benches/behavioural/` holds a stand-in for each leaf cell, with the cell's name and ports. The bench includes a stand-in only for a cell that the netlist given to it does not define, or one named with `--standin` in a quick run (the cell is then cut from a copy of the netlist). It reports the count as `standin_blocks` and the names on stderr. The stand-ins follow the receiver timing contract with B-sources and XSPICE gates. They draw no supply current, so the energy figures count only the transistor blocks while any stand-in is in use. Under signoff the bench stops before simulating if any cell would be a stand-in, so the bench's `cell` key must name all eleven leaf cells. The logic is never a stand-in: without its library the bench stops.

## Co-simulation wrapper

`benches/cosim/lane_cosim.sv` wraps `hebtime_rx_logic` with one input and one output vector, because vlnggen reorders ports.

| Vector bits | Signal |
|---|---|
| in[0] | rst_n |
| in[1] | clk_capture (clk200) |
| in[2] | clk_word (clk100) |
| in[30:3] | bank_a[27:0] |
| in[58:31] | bank_b[27:0] |
| out[15:0] | data |
| out[16] | data_valid |
| out[36:17] | trim[19:0] |
| out[42:37] | delay[5:0] |
| out[44:43] | level_shift (lvl_up, lvl_dn) |
| out[45] | cal_en |
| out[53:46] | status |
| out[61:54] | ramp_range[7:0] |

The wrapper opens `lane_settings.txt` in the simulator's working folder when the simulation starts, so one library built by `benches/cosim/build.sh [output folder]` serves every corner and every trained setting. The file holds `threshold H V` (H 0 to 15, V 0 to 31 quarter codes), `trim K V` (K 0 to 3, V 0 to 31), `range K V` (V 0 to 3) and `delay V` (0 to 63), each exactly once, with `#` starting a comment. A missing file, an unknown line, a repeated or missing setting or a value out of range stops the run with a `%Fatal` message from `lane_cosim`.

Each time rst_n rises, the wrapper writes the settings through the register port, sets mission mode with training bypassed and lets the delay code walk to its setting, on its own 40 ps load clock. The load ends within 0.04 ns × (29 + |delay − 32|) after rst_n rises, by 3.1 ns. The dividers must stay in reset until then and until `clk_delay` has passed its first edges at the new code, hence 8.75 ns.

## Replay of the logic

The transistor run stops once the last compared bit is in the banks. The logic then runs alone in a second, digital ngspice run (`lane_replay.sp`) through the same library and bridges. Each bank net and both word clocks are driven by PWL sources that change where the transistor run crossed mid-rail, with 2 ps edges. After the recording the banks hold and the clocks keep their period for another 160 UI, so the logic decides the last compared bits. The replay costs about 1 CPU-s.

Every word that the co-simulated logic decided inside the transistor run must come out of the replay unchanged at the same clk_word edge, or the bench stops.

## Measurements

| Figure | Definition |
|---|---|
| bit_errors | errors of the first 128 bits of valid words, at the one lag found |
| bits_compared | 128 |
| data_rate_gbps | 1 / UI |
| aggressor_transitions | transitions of the quieter neighbour over the compared bits |
| rx_energy_pj_per_bit | VDD times the charge from `vdd_rx` plus the charge that VTT sources, per compared bit |
| driver_energy_pj_per_bit | VDD times the charge from `vdd_tx` (victim and clock drivers), per compared bit |
| eye_height_error_pct | model eye height after the DFE against the transistors', over the compared bits, in percent of the latter |
| ui_simulated | length of the transistor run in UI |
| standin_blocks | cells replaced by stand-ins |
| cpu_s | CPU seconds of both ngspice runs |
| peak_memory_mb | largest resident memory of either ngspice run |

All figures but the last four come from `lane_figures`, one function over the saved vectors. Its test reads a synthetic run in `tests/cases/` (made by `tests/cases/lane_synthetic.py`) with known supply currents and errors planted at lag 37, and checks every figure exactly. The lag is found once, as the best of lags 0 to 64. A best lag that leaves more than a quarter of the bits wrong is no alignment, and a stream that fits only when inverted is reported as inverted, with its errors counted as they are.

VTT is charged as a linear regulator from VDD would be: the current it sources costs VDD times that current, and the current it sinks costs nothing. The energy interval is the transmit interval of the compared bits. The first compared bit must be sent at least 16 UI after the first clk200 edge, because the first conversions kick vref, which settles with about 10 ns (design review C2). At ss_125C_1v71 with untrained settings, bits sent 7 to 11 UI after that edge still carried three errors. The last compared bit must reach the banks (10 UI after it was sent) before the transistor run ends. The longest delay from the start of a sent bit to the clk200 edge that captures it was 8.8 UI at tt_27C_1v80.

The model comparison takes pad less vref at the sampling instant of every compared bit. That is the hold of the sub-lane's VTC, where its track-switch gate (`track_in`) falls through mid-rail after `en` rises, about 150 ps after `en` at tt. An `en` edge with no hold within half a UI stops the bench. Each bit's threshold is the DFE threshold of its history, turned into millivolts with the model's code boundaries at its sub-lane's trim and range. The DFE decides a one when four times the code exceeds the threshold, so a threshold T acts at the boundary below code T // 4 + 1. The model's `sampled_mv` gives the same bits at the same sub-lanes and delay code, noise off. Each eye height is the smallest margin of the ones above their thresholds plus that of the zeros below theirs.

The bench also writes `lane_eye.csv` in the run folder, with pad less vref at every sampling instant and the bit sent there. `benches/plot_eye.py` turns it into `doc/plots/lane_eye.png`.

## Length and cost of the run

The transistor run ends 51 UI after data_valid first rises in the co-simulated logic. That word holds the first compared bits, and the last compared bit was captured 49.1 UI after it at tt_27C_1v80 and 49.0 UI at ss_125C_1v71, while its distance from the first clk200 edge moved by 4.6 UI between those corners. The clock chain itself starts at different times (first clk200 edge at 9.8 ns at tt, and at 20.5 ns at ss with the untrained settings of `tests/cases/lane_config.txt`).

| Run (transistors, logic in d_cosim) | Settings | Largest step | UI | cpu_s | peak_memory_mb |
|---|---|---|---|---|---|
| first lane, tt_27C_1v80, rerun on this machine | first cut | 10 ps | 272 | 1,473 | 3,337 |
| tt_27C_1v80, signoff | trained on the model | 10 ps | 180 | 962 | 2,868 |
| ss_125C_1v71 | trained on the model | 10 ps | 185 | 885 | 2,867 |
| ff_n40C_1v89 | `tests/cases/lane_config.txt` | 10 ps | 180 | 1,055 | 2,860 |
| tt_27C_1v80, signoff, 2026-12-20 | trained on the model | 17.5 ps | 178.9 | 705 | 2,933 |
| ss_125C_1v71, signoff, 2026-12-20 | trained on the model | 17.5 ps | 185.0 | 665 | 2,932 |
| ff_n40C_1v89, signoff, 2026-12-20 | trained on the model | 17.5 ps | 179.9 | 982 | 2,935 |

At ff_n40C_1v89 the model bench stopped ("TDC stage 0: no conversion brackets its threshold"), so that lane ran untrained and gave 26 errors with the sampling point 0.82 UI after the data transitions. The tt and ss lanes made no error. In the 17.5 ps runs the model bench trained every corner, and no lane made an error.

The machine ran six other jobs during the 10 ps runs, and about ten during the 17.5 ps runs. The first lane took 1,086 CPU-s for the same 272 UI alone, so every figure here is a third or more above what an idle machine gives. How the CPU time came down, and where it still goes, is in the note on the lane's CPU time.

## Time step

`make lane-step` runs the lane from reset to 40 UI past the first settled bank capture, once at the largest step and once at half of it, both in parallel, and compares the codes of every bank capture, the sampling instants and the clk200 edges.

| Largest steps compared (tt_27C_1v80, trtol 7) | codes differing | sampling instants | clk200 edges |
|---|---|---|---|
| 20 and 10 ps (`lane.py --step-check --max-step 20`) | 0 of 44 | 11.7 ps | 12.5 ps |
| 10 and 5 ps (`make lane-step`, 1,152 CPU-s for both runs) | 0 of 44 | 3.3 ps | 3.5 ps |
| 17.5 and 8.75 ps, vntol 1 mV and abstol 1 nA (752 CPU-s for both runs) | 0 of 44 | 10.0 ps | 10.8 ps |

The last row is the setting that the CPU note weighed and did not keep, run on 2026-12-20 with the step check's own deck and comparison, one step after the other rather than both at once. The codes do not move at any step, but no step tried meets the 1 ps aim for the sampling instants. At 10 ps they are not within 1 ps of those at 5 ps. The difference is the same for every instant and clk200 edge (2.4 to 3.3 ps), while the pad crossings of the data agree within 0.4 ps on average, so the error sits in the clock path and shifts the whole clock tree alike. With trtol at 1, 10 against 5 ps gave 3.5 ps, so a tighter truncation-error bound does not remove it. It falls about four times for each halving of the step, so 5 ps against 2.5 ps would meet 1 ps at about three times the CPU time of the 17.5 ps run, which the CPU budget rules out. The lane therefore keeps 10 ps, and the tolerances alone moved no sampling instant by more than 0.65 ps at 15 ps. At 17.5 ps the shift is 8 to 10 ps (1.6 % of a UI), again alike for every instant, while the rising pad crossings of the data moved by 1.5 ps on average.

A 40 UI run with stand-ins for the VTC, time amplifier, TDC and ping-pong latch, at 10 and at 5 ps, gave the same 3 ps at clk200 and showed where it builds up. The crossings of pad_clk moved by 0.5 to 1 ps and those of the clock buffer's output by 0.1 to 0.4 ps, the output of `clk_delay` by 1.8 to 2.0 ps, p0 by 2.3 ps and clk200 by 2.9 ps. Most of it therefore comes from the 34 stages of the delay line, and about 0.5 ps from each divider, as a small delay error in every stage that no local truncation-error bound sees.

Note that the same deck at trtol 1 stopped at 45 ns instead of 16 ns started its clocks 0.42 ns later (clk200 and every sampling instant alike), with the same delay code. The note on the clock path's start-up traces this to the quad divider's reset release and the clock buffer's bias at start, and gives the fixes.

## Running it

Signoff runs it as the `lane` bench. For a quick run outside signoff, with a given settings file and some cells as stand-ins:

```
python3 benches/lane.py --dir RUN --header HEADER --netlist CELLS --vdd 1.8 --settings tests/cases/lane_config.txt --standin vtc,tdc
python3 benches/plot_eye.py RUN/lane_eye.csv
```

`--measure-only` measures the raw files of an earlier run again.
