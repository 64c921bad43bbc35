# Crossed corners

The locked corners pair slow transistors with hot, low supply and high passives, and fast ones with cold, high supply and low passives. `make crossed` runs the block benches once at six further corners that the specification's ranges allow, through `benches/crossed/crossed.toml`, and keeps each run's figures, deck and ngspice log in `build/crossed/`. It runs outside CI, and the locked corners stay as they are.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_n40C_1v71 | ss | 1.71 V | −40 °C | high |
| ff_125C_1v71 | ff | 1.71 V | 125 °C | low |
| ss_125C_1v71_rclow | ss | 1.71 V | 125 °C | low |
| ff_n40C_1v89_rchigh | ff | 1.89 V | −40 °C | high |
| sf_27C_1v80 | sf | 1.80 V | 27 °C | typical |
| fs_27C_1v80 | fs | 1.80 V | 27 °C | typical |

## Runs on the VTC with the faster track, 2026-12-21

These runs are `make crossed` with `BENCHES=conversion` and then `BENCHES=vtc`, two at a time beside other simulations, on the circuits of commit 5076fa0: the VTC's third cut with the track and hold of the note "VTC track memory" and a 19 um bias resistor. The script lists a run as failed whenever signoff printed a missed row, so the runs marked failed in its output completed. A figure in bold misses its row.

| Bench | Row or figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | sf_27C_1v80 | fs_27C_1v80 |
|---|---|---|---|---|---|---|---|
| conversion | trims found at ranges 0 to 3 | 0, 7, 19, 31 | 7, 18, 27, 31 | 4, 12, 19, 25 | 0, 6, 31, 31 | 5, 23, 31, 31 | 0, 6, 17, 24 |
| conversion | conversion_range_kept | 2 | 1 | 2 | 1 | 1 | 2 |
| conversion | conversion_zero (mV) | +0.16 | +0.16 | +0.47 | −0.16 | +3.91 | +0.16 |
| conversion | conversion_code1, conversion_code6 (mV) | −38.5, +37.7 | −26.4, +26.8 | −27.9, +36.5 | −30.7, +27.2 | −35.4, +44.3 | −35.4, +32.2 |
| conversion | conversion_time (ns) | **2.237** | 1.663 | 2.060 | 1.248 | 1.653 | 1.542 |
| conversion | conversion_margin (ps) | 87.8 | 525 | 245 | 883 | 573 | 652 |
| conversion | conversion_zero_spread (trim steps) | 0.94 | 0.52 | 0.15 | 0.38 | 0.16 | **1.14** |
| conversion | ta_reset_mv | 63.3 | 20.0 | 41.2 | 24.4 | 23.6 | 22.5 |
| vtc | vtc_range_kept (stand-in at 33 ps) | **3** | 1 | **3** | 1 | 1 | 2 |
| vtc | lead at zero input and trim 16, ranges 0 to 3 (ps) | 102.4, 61.9, 43.5, 34.6 | 47.9, 32.9, 26.3, 22.8 | 63.0, 45.3, 36.9, 32.2 | 69.4, 39.2, 25.3, 18.7 | 52.0, 32.6, 24.3, 20.3 | 78.7, 46.7, 33.6, 27.6 |
| vtc | gain at the stand-in range (ps/mV) | 0.317 | 0.445 | 0.427 | 0.322 | 0.317 | 0.370 |
| vtc | vtc_trim_step (mV) | 2.15 | 2.19 | 2.19 | 2.16 | 2.24 | 2.38 |
| vtc | vtc_trim_reach_low, vtc_trim_reach_high (mV) | **−39.2, +27.6** | **−32.2, +35.7** | **−32.2, +35.6** | **−38.9, +28.0** | **−37.3, +32.3** | **−36.8, +36.8** |
| vtc | vtc_shift_up, vtc_shift_down (mV) | +140.9, −128.2 | +124.4, −129.2 | +124.5, −125.0 | +147.3, −140.8 | +140.4, −142.9 | +134.6, −134.3 |
| vtc | vtc_history (mV) | +2.499 | +0.07 | +0.22 | +0.14 | +0.09 | +0.20 |
| vtc | vtc_monotonic, vtc_monotonic_every_range | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| vtc | clock to stop (ps), energy (pJ), pad kick (mV) | 444, 2.41, 14.7 | 395, 2.51, 21.5 | 463, 2.43, 14.3 | 303, 2.99, 24.3 | 386, 2.65, 19.9 | 370, 2.71, 20.2 |
- Calibration keeps range 1 or 2 at every crossed corner. With the third cut's track and its 16.5 um resistor it kept range 0 at ff_125C_1v71, and with the faster track and the 16.5 um resistor range 0 at sf_27C_1v80 (note "VTC third cut", section "Bias and the range over the corners").
- The conversion at ss_n40C_1v71 takes 2.237 ns against 2.1 ns, with 87.8 ps from the last decision to the bank clock, so the bank still captures it. The third cut read 2.099 ns there, and the faster track with the 16.5 um resistor 2.128 ns at range 1. The time is that of the slowest conversion just past a final bracket, so it moves with where a bisection ends as well as with the ramp current.
- At fs_27C_1v80 sub-lane 0's sign boundary lies at +0.16 mV and the other three at −2.97 mV (1.14 trim steps of 2.73 mV). With the 16.5 um resistor the same corner read 2.5 mV (0.97 steps). We did not trace why sub-lane 0 differs from the other three.
- The vtc bench's stand-in, which aims at a fixed 33 ps, keeps range 3 at ss_n40C_1v71 and ss_125C_1v71_rclow, where the chain's centre lies near 46 and 41 ps and the conversion bench keeps range 2.
- The memory holds its row everywhere, with ss_n40C_1v71 at +2.499 mV against ±2.5 mV. The trim reach misses at every corner, as at the locked ones.
- ff_n40C_1v89_rchigh finds trims only at range 1 (ranges 0 and 2 land at the ends), so it keeps range 1 with trim 6.

## Runs on the VTC's third cut, 2026-12-21

These runs are `make crossed` with `BENCHES="vtc ta"`, two at a time, on the schematics of the VTC's third cut with its bias cell, the time amplifier's first stages with their 2.5 um reset pull-up (`time_amp_first`) and the conversion bench at a 10 ps largest step. The other benches' circuits are those of the runs below, so their figures stand. A figure in bold misses its row.

| Bench | Row or figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | sf_27C_1v80 | fs_27C_1v80 |
|---|---|---|---|---|---|---|---|
| vtc | vtc_range_kept | **3** | **0** | 2 | 1 | 1 | 2 |
| vtc | gain at the kept range (ps/mV) | 0.325 | 0.504 | 0.377 | 0.314 | 0.293 | 0.318 |
| vtc | vtc_trim_step (mV) | 2.54 | 2.42 | 2.56 | 2.32 | 2.43 | 2.70 |
| vtc | vtc_trim_reach_low, vtc_trim_reach_high (mV) | **−41.7, +36.9** | **−35.5, +39.5** | **−36.6, +42.9** | **−39.8, +32.2** | **−38.5, +36.9** | **−40.2, +43.4** |
| vtc | vtc_shift_up, vtc_shift_down (mV) | +146.3, −134.4 | +133.6, −141.5 | +138.8, −139.2 | +145.9, −144.4 | +142.5, −146.0 | +145.7, −146.5 |
| vtc | lead at −200 and +200 mV (ps) | −80.7, +75.6 | −102.1, +107.5 | −90.6, +81.5 | −57.3, +76.1 | −57.7, +68.2 | −71.2, +72.5 |
| vtc | vtc_monotonic, vtc_monotonic_every_range | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| vtc | clock to stop (ps), energy (pJ) | 447, 2.28 | 407, 2.37 | 457, 2.30 | 300, 2.81 | 378, 2.49 | 363, 2.56 |
| ta | ta_gain | 4.43 to 4.95 | 3.92 to 4.49 | 4.45 to 4.83 | 3.83 to 5.24 | 3.71 to 4.84 | 4.47 to 4.75 |
| ta | ta_nonlinearity (%) | 3.54 | 1.96 | 2.21 | 4.59 | 4.19 | 2.65 |

- Every VTC run has a start and a stop edge from −200 to +200 mV at every range, and the lead rises with the input there. The first cut's ss_n40C_1v71 run was void below −150 mV.
- The vtc bench keeps range 3 at ss_n40C_1v71 and range 0 at ff_125C_1v71, so these two corners have no range to spare on one side. The bias current follows vdd less one Vgs over a kit resistor, and the lead at one range moves by about 1.7 times from tt to ss_n40C_1v71.
- The trim reach misses at every corner, as at the locked ones (note "VTC third cut").
- ta holds its rows at every crossed corner with the new first stages.
- The conversion bench was started at the crossed corners on the same circuits, at low priority beside a sign-off run. Its runs at ss_n40C_1v71 and ff_125C_1v71 stopped at signoff's 30-minute limit before printing a figure, and the other four were not started, so the third cut has no crossed conversion figure yet. With the second cut and the new first stages the conversion at ss_n40C_1v71 took 2.094 ns with 234.5 ps to the bank clock, with code 1 at −61.9 mV and code 6 at +81.2 mV, both outside their rows (note "Conversion bench in steady state").

## Runs of 2026-12-21

These runs are `make crossed` with `BENCHES="pads tdc pingpong clk_buffer ta clk_delay clock_chain"`, two at a time, on the schematics of commit 22a58e5 (the time amplifier's reset foot, since taken out, the replica bank clock, the clock path, latch and pad rows, and the delay bench that pairs edges after a flushed run). Each cell is the row's figure as signoff printed it (the least to the greatest where a bench prints several), and a figure in bold misses its row.

| Bench | Row | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | sf_27C_1v80 | fs_27C_1v80 |
|---|---|---|---|---|---|---|---|
| clk_buffer | clk_buffer_duty | 50.8 | 50.12 | 49.86 | 50.36 | 50.36 | 50.04 |
| clk_buffer | clk_buffer_duty_divider | 49.96 | 50.7 | 48.58 | 50.59 | 50.34 | 48.87 |
| clk_delay | clk_delay_range | 4.42 | 2.201 | 3.337 | 2.676 | 2.813 | 3.1 |
| clk_delay | clk_delay_step | 0.04805 to 0.05913 | 0.02623 to 0.03841 | 0.037 to 0.05447 | 0.03156 to 0.04729 | 0.03575 to 0.04721 | 0.03725 to 0.0535 |
| clk_delay | clk_delay_mean_step | 0.06708 to 0.07559 | 0.03271 to 0.03778 | 0.04991 to 0.05739 | 0.03855 to 0.04712 | 0.04169 to 0.04832 | 0.04519 to 0.05423 |
| clk_delay | clk_delay_duty | **48.62 to 54.68** | 50.52 to 50.8 | 48.78 to 49.84 | 50.09 to 50.48 | 50.28 to 50.72 | 48.99 to 49.5 |
| clk_delay | clk_delay_lost_edges | 0 | 0 | 0 | 0 | 0 | 0 |
| clock_chain | clock_chain_reset_state | 0 | 0 | 0 | 0 | 0 | 0 |
| clock_chain | clock_chain_bank_order | 0 | 0 | 0 | 0 | 0 | 0 |
| clock_chain | clock_chain_phase_spacing | **0.05958** | 0.007824 | **0.04826** | 0.02669 | 0.02867 | **0.04584** |
| clock_chain | clock_chain_duty | 48.7 | 50.33 | 48.16 | 50.69 | 50.85 | 48.32 |
| pads | pads_swing | 284.1 | 273 | 270.8 | 320.5 | 296.3 | 297.8 |
| pads | pads_termination | 111.4 | 88.84 | 88.51 | 111.9 | 99.95 | 99.95 |
| pingpong | pingpong_capture | 0 | 0 | 0 | 0 | 0 | 0 |
| ta | ta_gain | 4.376 to 4.741 | 3.895 to 4.308 | 4.41 to 4.822 | 3.825 to 5.062 | 3.631 to 4.611 | 4.375 to 4.782 |
| ta | ta_nonlinearity | 2.928 | 0.8694 | 2.637 | 4.497 | 3.758 | 1.702 |
| tdc | tdc_missing_codes | 0 | 0 | 0 | 0 | 0 | 0 |
| tdc | tdc_dnl | -0.023 to 0.0146 | -0.0228 to 0.0358 | -0.0254 to 0.0355 | -0.0316 to 0.0316 | -0.0339 to 0.0169 | -0.0031 to 0.0157 |

- clk_delay holds its range, steps and lost edges at every crossed corner, and misses its duty only at ss_n40C_1v71, where codes 62 and 63 stretch the high time (54.7 % at code 63), as at ss_125C_1v71 (review case C8).
- clock_chain's phase spacing misses at ss_n40C_1v71, ss_125C_1v71_rclow and fs_27C_1v80 with the bench's symmetric clock source. The clock path from a far-end tx_driver was not run at the crossed corners. The chain runs clk_delay at code 32, where the delayed clock's duty is 48.2 to 48.7 % at those corners, and the divider takes its quadrature from both edges. The fix is C8's duty correction ahead of the divider.
- ta_gain holds at every crossed corner (lowest 3.63 at sf_27C_1v80), but these ta runs had the time amplifier's reset foot, which was later taken out again (note "Time amplifier: reset of the first stages"). The ta rows of the first stages as they are now come from the runs of 2026-12-20 below.
- The vtc and conversion benches were not rerun at the crossed corners on these circuits, because the VTC is still the first cut (its ss_n40C_1v71 run stays void). The conversion bench alone was run at ss_n40C_1v71 with the replica bank clock (note "Timing generator: bank clock delay"): 2.155 ns and 160 ps from the last decision to the bank clock, against 2.213 ns and 11.1 ps before.

## Runs of 2026-12-20

Every figure below comes from one `signoff sim benches/crossed/crossed.toml BENCH --corner CORNER` run on 2026-12-20, on the schematics of commit c83e24d (transistors with junction areas and estimated wire loads, no layout). The CPU time is that of the ngspice process, read every 5 s while it ran, on a machine shared with other jobs.

| Bench | Corners run | CPU-s a run | Memory |
|---|---|---|---|
| pads | all six, and tt_27C_1v80 for comparison | 1 to 6 | 90 MB |
| vtc | all six | 740 to 860 | 1.8 GB |
| ta | all six | 440 to 500 | 2.8 GB |
| tdc | all six | 160 to 200 | 0.4 GB |
| pingpong | all six | 53 to 61 | 0.3 GB |
| clock_chain | all six | 80 to 125 | 0.5 GB |
| conversion | all six | 745 to 1200 | 2.0 GB |

The `clk_buffer` runs at all six corners and the `clk_delay` runs at ss_n40C_1v71 and ff_125C_1v71 are older. They were recorded here on 2026-12-20 (commit 047afbe), and clk_rx_buffer and clk_delay have not changed since. `clk_delay` has not been run at the other four corners.

## Results of 2026-12-20

A run that signoff voided counts as failed even where some of its figures were printed. Every run here completed except the vtc run at ss_n40C_1v71, and no run timed out.

### pads

rx_pad with the present vref filter (about 1 kΩ into 9.7 pF).

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | sf_27C_1v80 | fs_27C_1v80 | tt_27C_1v80 |
|---|---|---|---|---|---|---|---|
| swing_mv | 284.1 | 273.0 | 270.8 | 320.5 | 296.3 | 297.8 | 297.2 |
| termination_ohm | 111.4 | 88.8 | 88.5 | 111.9 | 99.9 | 99.9 | 99.9 |
| driver_up_ohm | 580 | 473 | 483 | 564 | 526 | 516 | 521 |
| driver_down_ohm | 549 | 477 | 473 | 541 | 500 | 504 | 502 |
| pad_capacitance_ff | 102.8 | 96.5 | 105.2 | 94.1 | 96.6 | 102.4 | 99.7 |
| driver_pad_capacitance_ff | 103.1 | 97.6 | 106.5 | 94.2 | 97.0 | 102.8 | 100.1 |
| vref_ripple_mv | 2.96 | 4.89 | 4.92 | 3.27 | 4.01 | 4.02 | 4.02 |
| pad_offset_mv | −1.29 | +1.71 | +0.13 | −1.23 | −1.36 | −0.13 | −0.71 |

### vtc

The run at ss_n40C_1v71 was voided by signoff, because the measures `t_start` and `t_clk_to_start_m200` found no start edge (see the findings). Its figures are read from the ngspice log and are shown in italics.

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | sf_27C_1v80 | fs_27C_1v80 |
|---|---|---|---|---|---|---|
| range kept (range_kept) | *0* | 3 | 0 | 3 | 2 | 1 |
| lead at zero input and trim 16, ranges 0 to 3 (ps) | *35.8, 55.1, 72.1, 86.1* | 16.5, 22.6, 28.8, 33.9 | 36.3, 49.4, 60.3, 69.0 | 9.7, 14.5, 19.1, 23.5 | 15.5, 23.8, 31.4, 38.0 | 25.4, 35.2, 44.4, 52.7 |
| gain at the range kept (ps/mV) | *2.29* | 0.32 | 0.86 | 0.21 | 0.45 | 0.65 |
| gain below and above zero (ps/mV) | *3.68, 1.50* | 0.39, 0.27 | 1.13, 0.67 | 0.26, 0.18 | 0.56, 0.36 | 0.86, 0.51 |
| trim step at the range kept (mV) | *0.89* | 2.81 | 2.49 | 2.64 | 1.90 | 2.30 |
| trim reach at the range kept (mV) | *−14.8, +12.9* | −45.8, +41.4 | −40.5, +36.8 | −43.1, +38.9 | −31.6, +27.2 | −37.0, +34.3 |
| largest trim step of ranges 0 to 3 (mV) | *0.89* | 4.41 | 2.49 | 3.97 | 2.67 | 2.69 |
| lead at −60, 0, +60 mV (ps) | *−184.9, 35.8, 126.0* | 10.6, 33.9, 50.3 | −31.4, 36.3, 76.6 | 7.9, 23.5, 34.2 | −2.1, 31.4, 53.1 | −16.5, 35.2, 65.6 |
| lead at −200, +200 mV (ps) | *no start edge, 205.0* | −109.3, 74.4 | −565.3, 125.3 | −79.1, 49.4 | −217.0, 81.7 | −502.9, 102.3 |
| monotonic | *0 (no start edge at −200 and −150 mV)* | 1 | 1 | 1 | 1 | 1 |
| level shifts, small-signal (mV) | *−38, +60* | −128, +155 | −110, +165 | −122, +194 | −97, +121 | −103, +179 |
| level-shift error at ±120 mV (mV) | *+40.5, −329.7* | −2.7, −25.4 | +13.2, −60.1 | −2.1, +7.5 | +17.1, −79.3 | +14.9, −55.5 |
| cal error (mV) | *0.06* | 1.04 | 0.20 | 1.73 | 1.08 | 0.35 |
| clk to stop at trim 16, trim 31 (ps) | *454, failed* | 285, 299 | 388, 420 | 202, 211 | 286, 298 | 311, 333 |
| reset (ps) | *384* | 339 | 385 | 255 | 326 | 319 |
| settling error (mV) | *no start edge* | 2.2 | −6.3 | 2.0 | 0.6 | −3.5 |
| kick on the held input, on vref (mV) | *3.9, 0.37* | 9.5, 0.65 | 5.3, 0.58 | 10.6, 0.57 | 7.5, 0.56 | 8.2, 0.61 |
| energy a conversion (pJ) | *1.03* | 1.41 | 1.12 | 1.57 | 1.35 | 1.30 |

### ta

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | sf_27C_1v80 | fs_27C_1v80 |
|---|---|---|---|---|---|---|
| gain at 10, 60 ps (ta_gain) | 4.48, 5.08 | 3.93, 4.53 | 4.70, 4.47 | 3.83, 5.25 | 3.69, 4.90 | 4.75, 4.72 |
| gain, least to greatest over 10 to 60 ps | 4.48 to 5.08 | 3.93 to 4.53 | 4.47 to 4.80 | 3.83 to 5.25 | 3.69 to 4.90 | 4.49 to 4.75 |
| nonlinearity_pct (ta_nonlinearity) | 3.29 | 2.21 | 1.79 | 4.53 | 4.02 | 2.95 |
| fit_gain | 5.14 | 4.61 | 4.41 | 5.59 | 5.10 | 4.60 |
| output at 100 ps in (ps) | 539 | 582 | 536 | 474 | 531 | 575 |
| output at −20 ps in (ps) | −70.4 | −78.5 | −81.7 | −80.8 | −72.5 | −85.3 |
| delay_ps, later input to later output | 780 | 505 | 635 | 533 | 603 | 554 |
| energy_pj | 0.705 | 0.872 | 0.795 | 0.925 | 0.823 | 0.869 |

The output rises with the input from 0 to 100 ps at every corner, and −20 ps in gives a negative output.

### tdc

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | sf_27C_1v80 | fs_27C_1v80 |
|---|---|---|---|---|---|---|
| missing_codes (tdc_missing_codes) | 0 | 0 | 0 | 0 | 0 | 0 |
| dnl_lsb, least to greatest (tdc_dnl) | −0.023 to +0.015 | −0.023 to +0.036 | −0.025 to +0.035 | −0.032 to +0.032 | −0.034 to +0.017 | −0.003 to +0.016 |
| lsb_ps | 39.92 | 25.58 | 32.83 | 23.75 | 29.50 | 26.58 |
| threshold0_ps | 95.25 | 68.25 | 90.75 | 58.75 | 73.75 | 70.25 |
| threshold6_ps | 334.75 | 221.75 | 287.75 | 201.25 | 250.75 | 229.75 |
| bubbles | 0 | 0 | 0 | 0 | 0 | 0 |
| code_reversals | 0 | 0 | 0 | 0 | 0 | 0 |
| unsettled_outputs | 0 | 0 | 0 | 0 | 0 | 0 |
| bank_mismatches | 1 | 0 | 0 | 0 | 0 | 0 |
| energy_pj | 1.149 | 1.309 | 1.284 | 1.472 | 1.344 | 1.415 |

### pingpong

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | sf_27C_1v80 | fs_27C_1v80 |
|---|---|---|---|---|---|---|
| capture_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| clk_to_q_ps | 250 | 166 | 258 | 141 | 185 | 190 |
| energy_pj_per_bit | 0.254 | 0.285 | 0.269 | 0.277 | 0.255 | 0.291 |

### clock_chain

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | sf_27C_1v80 | fs_27C_1v80 |
|---|---|---|---|---|---|---|
| reset_state_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| phase_spacing_err_ui | 0.0254 | 0.0016 | 0.0081 | 0.0086 | 0.0040 | 0.0091 |
| en_spacing_err_ui | 0.0252 | 0.0020 | 0.0081 | 0.0090 | 0.0044 | 0.0090 |
| p0_duty_pct | 48.82 | 50.65 | 50.94 | 49.83 | 49.71 | 50.47 |
| word_skew_ps | 7.6 | 2.1 | 4.4 | 3.1 | 4.5 | 3.1 |
| word_delay_ps | 362 | 272 | 370 | 216 | 277 | 285 |
| sel_setup_ps | 247 | 354 | 250 | 415 | 350 | 334 |
| hold_margin_ps | 253 | 190 | 257 | 151 | 197 | 199 |
| rst_width_ps | 350 | 422 | 308 | 473 | 424 | 388 |
| bank_clock_width_ui | 1.008 | 0.986 | 0.931 | 1.014 | 1.018 | 0.956 |
| bank_after_en_ps | 2143 | 2095 | 2207 | 2035 | 2088 | 2116 |
| capture_before_ui | 1.90 | 1.89 | 1.81 | 1.93 | 1.91 | 1.87 |
| capture_after_ui | 3.07 | 3.09 | 3.17 | 3.06 | 3.09 | 3.10 |
| bank_pulses | 32 | 32 | 32 | 32 | 32 | 32 |
| bank_order_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| energy_pj_per_bit | 0.932 | 1.043 | 1.002 | 1.171 | 1.065 | 1.093 |

### conversion

| Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | sf_27C_1v80 | fs_27C_1v80 |
|---|---|---|---|---|---|---|
| range kept; trims of sub-lanes 0 to 3 | 0; 18, 18, 18, 18 | 3; 16, 16, 16, 13 | 0; 18, 19, 19, 18 | 3; 23, 30, 30, 29 | 3; 16, 16, 13, 13 | 0; 20, 19, 20, 20 |
| trim found at ranges 0 to 3 (calibration) | 18, 9, 0, 0 | 31, 28, 21, 13 | 18, 13, 7, 2 | 31, 31, 31, 29 | 31, 29, 22, 13 | 19, 12, 8, 1 |
| cal_failed | 0 | 0 | 0 | 0 | 0 | 0 |
| zero_mv (conversion_zero) | 0.2 | 0.2 | 1.7 | 14.5 | −2.7 | 3.3 |
| code1_mv (conversion_code1) | −6.1 | −28.3 | −16.2 | −49.8 | −22.5 | −15.4 |
| code6_mv (conversion_code6) | 50.2 | 39.3 | 17.8 | 34.6 | 29.9 | 22.9 |
| code7_mv | 131.5 | 69.7 | 29.3 | 60.4 | 40.2 | 34.7 |
| bracketed | 1 | 1 | 1 | 1 | 1 | 1 |
| time of sub-lanes 0 to 3 (ns) | 1.641, 1.614, 2.179, 2.213 | 1.093, 1.037, 1.250, 1.311 | 1.647, 1.197, 1.789, 1.673 | 0.832, 0.795, 1.057, 1.082 | 1.298, 1.146, 1.404, 1.464 | 1.258, 0.904, 1.212, 1.500 |
| time_ns (conversion_time) | 2.213 | 1.311 | 1.789 | 1.082 | 1.464 | 1.500 |
| margin of sub-lanes 0 to 3 (ps) | 583, 608, 45, 11 | 1021, 1076, 863, 803 | 578, 1027, 435, 551 | 1247, 1279, 1018, 992 | 837, 988, 731, 671 | 884, 1236, 930, 642 |
| margin_ps (conversion_margin) | 11.1 | 803.3 | 435.5 | 992.0 | 670.8 | 641.9 |
| vref_error_mv | 0.33 | 0.21 | 0.09 | 0.27 | 0.21 | 0.10 |
| vref_ripple_mv | 0.57 | 0.68 | 0.57 | 0.88 | 0.85 | 0.48 |

### Older runs

| Bench | Figure | ss_n40C_1v71 | ff_125C_1v71 | ss_125C_1v71_rclow | ff_n40C_1v89_rchigh | sf_27C_1v80 | fs_27C_1v80 |
|---|---|---|---|---|---|---|---|
| clk_buffer | duty at the divider (%) | 49.96 | 50.70 | 48.58 | 50.59 | 50.34 | 48.87 |
| clk_buffer | delay_ps | 444 | 179 | 275 | 158 | 217 | 216 |
| clk_delay | high time at code 63 (ps of 625) | 735 | 641 | not run | not run | not run | not run |

## Findings

Slow transistors at −40 °C and 1.71 V (ss_n40C_1v71) are the crossing that breaks the receiver. There the VTC loses its start edge for inputs somewhere below −120 mV, its gain, trim reach and level shifts move far from their budgets, and the conversion chain misses conversion_time and conversion_margin. Fast transistors at −40 °C with high passives (ff_n40C_1v89_rchigh) miss conversion_zero, with the calibration two steps from the end of its trim. Every other row and budget checked here holds at every crossed corner, apart from the smaller misses listed below. These corners lie inside the specification's ranges but outside the locked ones, so none of this changes the sign-off verdict.

### Conversion at slow and cold

The conversion misses two rows at ss_n40C_1v71. The run itself completed, and `run.sh` lists it as failed only because signoff exits non-zero on a missed row. conversion_time reads 2.213 ns against 2.1 ns, and conversion_margin 11.1 ps against 50 ps. Both come from the sub-lanes that bisect the upper boundaries: sub-lane 3 (code 6 to 7) decides 2.213 ns after its sampling edge and 11 ps before its bank clock, and sub-lane 2 (code 5 to 6) 2.179 ns after it and 45 ps before. The sign boundary (sub-lane 0) still decides at 1.641 ns with 583 ps to spare, and the calibration keeps range 0 with trim 18 in every sub-lane.

- Every stage of the chain is slower at slow and cold than at slow and hot, while the bank clock is earlier. Against ss_125C_1v71_rclow, clock to stop is 66 ps later (vtc bench), the time amplifier's delay 145 ps longer (ta bench) and the stage 6 threshold 47 ps further out (tdc bench), but the bank clock follows the sampling edge by 2143 ps instead of 2207 ps (clock_chain bench). The bank clock's delay after the window is made of plain inverters, which are likely faster in the cold, whereas the VTC's near-threshold ramp and the time amplifier are slower there, so the delay no longer scales with the conversion as intended.
- The code 5 to 6 and 6 to 7 boundaries lie at +50.2 and +131.5 mV, while code 1 to 2 lies at −6.1 mV and the zero at +0.2 mV. With the VTC's 1.5 ps/mV above zero and an LSB of 40 ps, the thresholds alone would put them within about 20 mV of zero. The likely reason is that these decisions come so close to the bank clock that the bisection finds where a decision is still in time, not where the arbiter balances. conversion_code6 is met only because of this, and codes 6 and 7 are probably read low for inputs up to about +130 mV at this corner.
- The one bank mismatch of the tdc bench at this corner is the same late decision of stage 6, seen against that bench's fixed bank clock at 1.80 ns.

### Conversion at fast and cold with high passives

conversion_zero is missed at ff_n40C_1v89_rchigh: the sign boundary of sub-lane 0 lies at +14.5 mV against ±8 mV. The calibration keeps range 3 at trim 29, because ranges 0 to 2 end at trim 31, so only two trim steps are left before the end of the trim. Sub-lane 0 then settles on trim 23 while sub-lanes 1 to 3 settle on 29 to 30. Six to seven steps of 2.64 mV (vtc bench at this corner) come to 16 to 18 mV, close to the error of the zero, so the likely cause is the spread between sub-lanes that the note "Conversion bench in steady state" reports at ff and has not explained yet, here large enough to miss the row. The other conversion figures hold there (1.082 ns, 992 ps of margin).

### Conversion at the other crossed corners

At ff_125C_1v71, ss_125C_1v71_rclow, sf_27C_1v80 and fs_27C_1v80 every conversion row holds: the conversion takes at most 1.789 ns, the margin to the bank clock is at least 435 ps, the zero lies within ±3.3 mV, code 1 to 2 at −15.4 mV or below and code 5 to 6 at +39.3 mV or below. The vref error at a sampling edge stays under 0.4 mV at every crossed corner.

### VTC at slow and cold

The VTC stops working as designed at ss_n40C_1v71. Signoff voided the run, because the input ramp never produced a start edge at −200 and −150 mV. The input step, which starts from −150 mV, lost its first start edge for the same reason, so the measures timed on the second edge failed. The lead is −185 ps at −60 mV, −538 ps at −100 mV and −856 ps at −120 mV, so the start edge leaves the 3 UI window somewhere between −120 and −150 mV.

- The gain at range 0 is 2.29 ps/mV, against 0.44 at tt and 0.79 at ss_125C_1v71 for the same range (vtc bench runs in the note "VTC ramp range"). Below zero it is 3.68 ps/mV.
- The trim reaches only −14.8 to +12.9 mV, in steps of 0.89 mV, and the higher ranges reach less.
- The level shifts move the reference by −38 and +60 mV small-signal, where threshold training needs about ±120 mV. With lvl_dn, −120 mV still reads 330 mV below zero.
- Clock to stop is 454 ps, 4 ps over the VTC's 450 ps share of the conversion budget.

The likely cause is the ramp device, an lvt nfet whose gate sits at mid-rail (0.855 V at 1.71 V). At ss and −40 °C its threshold is highest, so it runs near or below threshold. The ramp current is then small and steep in the input, which makes the ramps long and the ps/mV high, and 150 mV below mid-rail the input device is nearly off, so its ramp does not reach the trip point within the 3 UI window. The range bits only add ramp capacitance, and range 0 is already the lightest, so no setting of the present circuit recovers this corner. A missing start edge should read as code 0, which keeps the sign (not simulated here), but the trim and the level shifts lose most of their reach. Slow transistors were locked only with 125 °C, where the threshold is lower, so the locked corners do not show this.

### Other VTC figures

- The trim step at the range kept stays under 3 mV at every crossed corner (1.90 to 2.81 mV). The trim reach of ±45 mV is missed at every corner, as at the locked ones, and is smallest at sf_27C_1v80 (−31.6 to +27.2 mV at range 2).
- The lvl_dn shift falls short at −120 mV by 79.3 mV at sf_27C_1v80, 60.1 mV at ss_125C_1v71_rclow and 55.5 mV at fs_27C_1v80, against 49.7 mV at ss_125C_1v71. The shifted zero level then sits further outside the TDC's ±45 mV than at any locked corner, so threshold training of the zeros should be checked at these corners.
- At ff_n40C_1v89_rchigh the lead at range 3 and trim 16 is 23.5 ps, so the calibration needs trims well above 16 there, as at ff_n40C_1v89.
- In the conversion bench the sub-lanes settle on trims 16, 16, 16 and 13 at ff_125C_1v71 and 16, 16, 13 and 13 at sf_27C_1v80 (range 3), the same spread between sub-lanes as at ff_n40C_1v89 (note "Conversion bench in steady state").

### Time amplifier and TDC

- ta_gain and ta_nonlinearity hold at every crossed corner. The lowest gain is 3.69 at 10 ps in at sf_27C_1v80 (0.19 above the row), and the highest 5.25 at 60 ps at ff_n40C_1v89_rchigh (0.25 below it). The output is monotonic from 0 to 100 ps and keeps the sign at −20 ps.
- The time amplifier's delay from the later input to the later output is 780 ps at ss_n40C_1v71, 145 ps more than at ss_125C_1v71_rclow.
- tdc_missing_codes and tdc_dnl hold at every crossed corner (DNL within ±0.034 LSB). The LSB runs from 23.75 ps (ff_n40C_1v89_rchigh) to 39.92 ps (ss_n40C_1v71).
- At ss_n40C_1v71 one conversion of the tdc bench, 0.25 ps short of the stage 6 threshold (334.75 ps), left q6 low at 1.85 ns into the window while its bank had taken a 1 at 1.80 ns. The arbiter of stage 6 had not resolved at the bench's bank clock. The bench clocks its banks at a fixed 1.80 ns, so the margin to the real bank clock is the conversion bench's figure.

### Ping-pong latch, clock chain and pads

- The ping-pong latch captures and holds every bit at every crossed corner, with clock to q between 141 and 258 ps.
- The clock chain holds its budgets at every crossed corner: no reset-state or bank-order error, hold margin of at least 151 ps, phase spacing within 1 UI ± 0.04 UI. The phase spacing error is 0.0254 UI at ss_n40C_1v71, though, against 0.0091 UI or less at the other crossed corners and 0.0038 UI at tt in the project's sign-off run. The likely cause is the quad divider's split of its gated clock into an inverter and an always-on pass gate, whose delays drift apart at slow and cold. The bank clock follows the sampling edge by 2035 to 2207 ps.
- The termination of rx_pad reads 88.5 Ω with low passives and 111.9 Ω with high ones, and the pad swing stays between 271 and 321 mV. The vref ripple of the pads bench (3.0 to 4.9 mV pp) is about the 4.0 mV of tt, so the crossed corners add nothing to it.
- clk_buffer holds the 50 ± 2 % duty budget at every crossed corner (older runs).
- clk_delay at ss_n40C_1v71 stretches the high time to 735 ps at code 63 (58.8 % duty) and 697 ps at code 62, as it does at ss_125C_1v71 (review case C8). Slow and cold is therefore as bad as slow and hot for the register-set delay, and the fix of C8 must be checked at both (older runs).
