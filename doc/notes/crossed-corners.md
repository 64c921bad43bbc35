# Crossed corners

The locked corners pair slow transistors with hot, low supply and high passives, and fast ones with cold, high supply and low passives. `make crossed` runs the block benches once at six further corners that the specification's ranges allow, through `benches/crossed/crossed.toml`, and keeps each run's figures and ngspice log in `build/crossed/`. It runs outside CI, and the locked corners stay as they are.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_n40C_1v71 | ss | 1.71 V | −40 °C | high |
| ff_125C_1v71 | ff | 1.71 V | 125 °C | low |
| ss_125C_1v71_rclow | ss | 1.71 V | 125 °C | low |
| ff_n40C_1v89_rchigh | ff | 1.89 V | −40 °C | high |
| sf_27C_1v80 | sf | 1.80 V | 27 °C | typical |
| fs_27C_1v80 | fs | 1.80 V | 27 °C | typical |

## Runs so far

We have run `clk_buffer` at all six corners, `pads` at three of them (on rx_pad before its vref filter was changed), and `clk_delay` at ss_n40C_1v71 and ff_125C_1v71, on the circuits of these blocks as they stand now (schematic). The `clock_chain` runs at all six corners were made before timing_gen's bank clock was delayed, and their full figures were not kept, so they are not reported here. The other block benches (vtc, ta, tdc, conversion, pingpong) have not been run at the crossed corners yet.

| Bench | Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | sf_27C_1v80 | fs_27C_1v80 |
|---|---|---|---|---|---|---|---|
| pads | swing_mv | 284 | | 271 | | 296 | |
| pads | termination_ohm | 111.5 | | 88.5 | | 99.9 | |
| clk_buffer | duty at the divider (%) | 49.96 | 50.70 | 48.58 | 50.59 | 50.34 | 48.87 |
| clk_buffer | delay_ps | 444 | 179 | 275 | 158 | 217 | 216 |
| clk_delay | high time at code 63 (ps of 625) | 735 | 641 | | | | |

## Findings

- clk_buffer holds the 50 ± 2 % duty budget at every crossed corner.
- clk_delay at ss_n40C_1v71 stretches the high time to 735 ps at code 63 (58.8 % duty) and 697 ps at code 62, as it does at ss_125C_1v71 (review case C8). Slow and cold is therefore as bad as slow and hot for the register-set delay, and the fix of C8 must be checked at both.
- The termination of rx_pad reads 88.5 Ω with low passives against slow transistors and 111.5 Ω with high passives, and the pad swing stays between 271 and 296 mV.
