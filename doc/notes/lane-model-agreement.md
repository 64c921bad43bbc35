# Lane: model eye height against the transistors

## What failed

In the lane at tt_27C_1v80 with the settings trained on the model (range 0, trims 16, delay code 9, thresholds 14 and 15 quarter codes), the eye height after the DFE over the 128 compared bits was 199.9 mV on transistors and 269.5 mV in the model, so eye_height_error_pct was +34.8 % against the ±20 % row. At ss_125C_1v71 it was +103.8 % (119.7 against 244.1 mV), with the sampling instants 0.21 UI after the pad transitions. Neither lane made an error. A later clean-clone run gave +34.5 %, +55.8 % and +27.7 % at tt, ss and ff.

## Cause

The two sampled the pad at different instants for the same delay code. The model bench's delay map ends at the VTC's hold, where its track-switch gate (`track_in`) falls after phase 0 rises, and at code 9 it put the hold 0.47 to 0.49 UI after the pad transitions. The lane took the rising edge of each sub-lane's `en` instead, 0.21 to 0.25 UI after them. Inside the VTC, `en` passes two inverters and the track NOR before the switch opens, which takes 149 ps (0.24 UI) at tt, so the lane compared the transistors' pad voltage a quarter UI early, where the victim's edge has not settled.

Two smaller differences remained behind that one:

- The lane's clock buffer was still settling from its start while the compared bits were sent, so the phases from falling clock edges drifted (see the note on the clock path's start-up).
- The model bench drove its clock lines from an ideal source onto the pad and its conversion chain from a bench driver on phase 0, while the lane's clock comes through `tx_driver`, the interposer and the divider's own phase buffers. At ss the odd sub-lanes of the old map sat 0.06 UI earlier than in the lane's path.

## Fix

- The lane bench saves each VTC's `track_in` and takes the sampling instant where it falls through mid-rail after `en` rises. An `en` edge without a hold within half a UI stops the bench.
- The lane enables the clock's `tx_driver` with the first bit, from a line parked at VTT, so the clock buffer starts at its bias.
- The model bench's clock deck runs a lane path (far-end clock, `tx_driver`, the interposer's clock line, `rx_pad`, the receiver's clock path at code 0, both dividers and four conversion chains) and measures each sub-lane's hold after the far-end source edge. The front end subtracts the data pad's own delay from its source edge, so the model and the lane share that edge as their reference and start alike.

| Run (schematic, 128 compared bits) | Delay code | Sampling point after the pad transitions | Transistors (mV) | Model (mV) | eye_height_error_pct |
|---|---|---|---|---|---|
| tt_27C_1v80, clean clone | 9 | 0.21 to 0.25 UI (`en`) | | | +34.5 |
| tt_27C_1v80, hold instants and clock enable only | 9 | 0.45 UI | 269.7 | 269.2 | −0.2 |
| tt_27C_1v80, every fix | 9 | 0.46 UI | 268.9 | 269.9 | +0.4 |
| ss_125C_1v71, every fix | 13 | 0.46 UI | 234.5 | 236.3 | +0.8 |
| ff_n40C_1v89, every fix | 14 | 0.49 UI | 293.6 | 294.2 | +0.2 |

The second tt run used the old quad divider and the old delay map. The lanes with every fix took 1,231 (tt), 1,018 (ss) and 1,312 (ff) CPU-s on a machine running seven other simulations, and none made an error. The lane path raised the model bench's clock deck from about 170 to 350 (ss) and 580 (ff) CPU-s on the same machine. The comparison itself is tested on a synthetic front end in `tests/test_lane_measure.py`, and the hold instants on synthetic waves there.
