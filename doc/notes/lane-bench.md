# Lane bench

The lane bench sends PRBS-15 at 1.6 Gb/s from four far-end drivers through the interposer channel into the receiver, runs the logic inside ngspice, and compares the decided bits with those sent. `benches/lane.py` writes the deck into the run folder, runs ngspice on one thread and measures the raw files with `benches/lane_measure.py`.

## Deck

- Far end: four `tx_driver` cells (aggressor, victim, aggressor, clock), each fed by a PWL source with 50 ps edges through 50 ohm. The victim and the clock driver sit on `vdd_tx`, the two aggressors on their own supply. The victim and the aggressors carry independent PRBS-15 (x^15 + x^14 + 1) from fixed seeds. The clock toggles at every UI boundary, so its edges coincide with the data transitions, and the delay code of `clk_delay` places the sampling point.
- Channel: `model/channel.py` writes the `interposer` and `bump` subcircuits into the run folder, and a bump is placed at both ends of every line. The aggressors end in `rx_pad` cells of their own lanes, on a separate VTT.
- Receiver: `circuits/receiver.spice` on `vdd_rx`, with VTT at half the supply from its own source. Each of the 56 bank outputs is loaded by the D pin of `sky130_fd_sc_hd__dfxtp_1`. The deck keeps only the cell's input inverter (the two transistors gated by D) and drops the other 22, because 56 whole flip-flops cost more CPU time than the receiver. The loads have their own supply.
- Logic: the Verilator library `build/cosim/lane_cosim.so` in d_cosim, with 10 ps adc_bridge delays and 50 ps dac_bridge edges. It drives the trims, the delay code, cal and the level shifts. `rst_n` is released at 0.5 ns and the dividers' `rst` at 12.5 ns, after the logic's settings load (at most 11.4 ns).

The transient runs with KLU, device bypass, a 10 ps largest step and trtol at the analog default of 7, which XSPICE devices would otherwise lower to 1. Only the currents of `vrx`, `vtt` and `vtx`, the pad, vref, the four sub-lanes' `en`, the two word clocks and the logic's data outputs are saved. The data outputs are written again on a 10 ps grid.

## Stand-ins

`benches/behavioural/` holds a stand-in for each leaf cell, with the cell's name and ports. The bench includes a stand-in only for a cell that the netlist given to it does not define, or one named with `--standin` in a quick run (the cell is then cut from a copy of the netlist). It reports the count as `standin_blocks` and the names on stderr. The stand-ins follow the receiver timing contract with B-sources and XSPICE gates. They draw no supply current, so the energy figures count only the transistor blocks while any stand-in is in use.

Under signoff the lane rows hold transistors, so the bench stops with an error before simulating if any cell or the logic would be a stand-in. Signoff's netlist holds only the cells listed in the bench's `cell` key, so that key must name all eleven leaf cells.

Without the logic library, or with `--no-logic`, the controls are held at trim 16 and the given delay code, and the banks are decoded in Python by sign (code 4 or more is a one). That decode is a stand-in for the logic and drops the first 24 bits.

## Measurements

| Figure | Definition |
|---|---|
| bit_errors | errors of the decided bits after start-up, at the one lag found |
| bits_compared | decided bits compared (every word that the logic marks valid) |
| data_rate_gbps | 1 / UI |
| aggressor_transitions | transitions of the quieter neighbour over the same bits |
| rx_energy_pj_per_bit | VDD times the charge from `vdd_rx` plus the charge that VTT sources, per compared bit |
| driver_energy_pj_per_bit | VDD times the charge from `vdd_tx` (victim and clock drivers), per compared bit |
| ui_simulated | length of the run in UI |
| standin_blocks | cells and logic replaced by stand-ins |

The lag is found once, as the best of lags 0 to 64 over all compared bits. A best lag that leaves more than a quarter of the bits wrong is reported as no alignment, because a misaligned PRBS gives about half. A stream that fits only when inverted is reported as inverted, and its errors are counted as they are.

VTT is charged as a linear regulator from VDD would be: the current it sources costs VDD times that current, and the current it sinks costs nothing. The clipping acts on the net VTT current of both pads, since one regulator serves them. The energy interval is the transmit interval of the compared bits, which lies after start-up.

The bench also writes `lane_eye.csv` in the run folder, with the pad voltage less vref at every sampling instant (the rising edge of each sub-lane's `en`) and the bit sent there. `benches/plot_eye.py` turns it into `doc/plots/lane_eye.png`. The sampling point is printed on stderr in UI after the data transitions at the pad.

## Length of the run

The logic decides a bit 73 to 88 UI after it is sampled, and it marks words valid only after two clk200 edges and five clk100 edges out of reset. With the 12.5 ns settings load, the first valid word comes about 75 ns into the run. We therefore simulate 272 UI (170 ns), which leaves nine words (144 bits) to compare, instead of the 240 UI estimated in the plan.

## First transistor run

We ran the lane at tt_27C_1v80 with all eleven leaf cells as transistors and the logic in d_cosim (settings of `tests/cases/lane_config.txt`, delay code 32), outside signoff with the same header. In that run the `sky130_fd_pr__diode_pd2nw_05v5` ESD diodes of `rx_pad` and `tx_driver` carried `rs_int=0`, as the kit's own ESD variant of that diode does. With the stock internal series resistance, Newton needed 8 to 14 iterations a step instead of 2.4, and KLU stopped with a time step too small at the first aggressor edge.

| Figure | Value |
|---|---|
| bit_errors | 0 |
| bits_compared | 144 |
| data_rate_gbps | 1.6 |
| aggressor_transitions | 73 |
| rx_energy_pj_per_bit | 6.07 |
| driver_energy_pj_per_bit | 2.22 |
| ui_simulated | 272 |
| standin_blocks | 0 |

The sampling point fell 0.20 UI after the data transitions at the pad, and the sampled eye at the VTC input was 187 mV high. The run took 1086 s of CPU (18 700 accepted steps, 4.4 Newton iterations a step). Under signoff with all three corners running at once, the same lane took 1365 s at tt, so the bench now allows ngspice 42 minutes inside the bench's 45. In 4 ns runs with one block at a time as transistors and the rest as stand-ins, `clk_delay` and the four `pingpong_latch` cells each added about 20 s of CPU, the four `tdc` cells 13 s, and the four `vtc` or `time_amp` cells 5 s.

![Sampled eye](../plots/lane_eye.png)

## Running it

Signoff runs it as the `lane` bench. For a quick run outside signoff, with some cells still missing or replaced on purpose:

```
python3 benches/lane.py --dir RUN --header HEADER --netlist CELLS --vdd 1.8 --standin vtc,tdc
python3 benches/plot_eye.py RUN/lane_eye.csv
```

`--measure-only` measures the raw files of an earlier run again.
