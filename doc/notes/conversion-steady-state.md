# Conversion bench in steady state

## Cause

The first conversion bench started each chain from the operating point and measured its first conversion. The held nodes, the ramps and the reference have not yet settled at that point, and the first conversion gave 0.50 ps/mV and a 38.4 ps lead at tt where later conversions give 0.40 ps/mV and 33.4 ps. It also fed the reference from an ideal source, ran every chain at trim 16 without a range, and drove en and rst from bench inverters instead of timing_gen.

## Fix

The bench now runs four sub-lanes as in the receiver, with the phases one UI apart and the reference taken from vtt through one rx_pad. Each sub-lane has its own pad-like input (50 ohm and 150 fF), so that each can search its own boundary. One transient runs 24 conversions a sub-lane when every boundary lies in its first bracket, and the control script stops it once a UI to read the code that the bank takes and to set what the next conversion uses.

- Conversion 0 settles the bench.
- Conversions 1 to 5 run the logic's trim search with cal asserted, sub-lane k at range k. The range whose trim lies nearest 16 is kept (ties to the lower range).
- Conversion 6 runs at the kept range and trim 16. The range is known only after sub-lane 3's conversion 5, too late for the sampling edges of the others.
- Conversions 7 to 11 run the trim search again in every sub-lane at the range kept, as the logic does for each sub-lane.
- With cal released, conversions 12 to 16 bisect every sub-lane's sign boundary (3 to 4) in five steps, all at the trim that sub-lane 0 found.
- Conversions 17 to 23 bisect one more boundary a sub-lane in seven steps: the sign boundary of sub-lane 0 again, eight trim codes higher (lower above trim 23), and codes 1 to 2, 5 to 6 and 6 to 7 in sub-lanes 1 to 3.
- The conversion at the upper end of each final bracket sits just past its boundary. It gives the time from the sampling edge to the last rising arbiter output, and the margin from there to the bank clock edge that captures the code. Every search counts, so the rows take the worst of eight.
- The run ends once every bisection is done.

The bench is noiseless, so one conversion decides each search step where the logic takes the majority of 32.

Each first bracket spans 128 steps of the resolution that the bench has always used, on the same grid:

| Boundary | First bracket (mV) | Outer bracket (mV) | Resolution (mV) |
|---|---|---|---|
| 3 to 4 (zero), every sub-lane | −5 to +5 (32 steps) | −40 to +40 | 0.3125 |
| 3 to 4 eight trim codes away, sub-lane 0 | 40 mV below the first boundary, or above it above trim 23 | −80 to +80 | 0.3125 |
| 1 to 2 | −50 to 0 | −100 to 0 | 0.39 |
| 5 to 6 | +12.5 to +62.5 | 0 to +100 | 0.39 |
| 6 to 7 | +8.75 to +78.75 | 0 to +140 | 0.547 |

A boundary past an end that no conversion has decided moves the bracket on by its width, up to the outer bracket, so an unexpected boundary costs conversions rather than a wrong figure. A boundary past the outer bracket reads as its end and clears `bracketed`, and one more conversion at that end gives the timing.

## Spread of the sign boundary

The bench prints the sign boundary of every calibrated sub-lane (zero_sublane0_mv to zero_sublane3_mv), their spread (zero_spread_mv), the mean trim step of sub-lane 0 over the eight codes between its two searches (trim_step_mv) and the spread in those steps (zero_spread_steps), which the row conversion_zero_spread holds to one step. conversion_zero is sub-lane 0's first search. The sub-lanes are the same circuit without mismatch and convert at the same trim, so the spread shows only what makes a conversion depend on where or after what it runs. A step that the bench cannot measure gives 1000 steps.

A first version searched every sub-lane at its own calibrated trim. The trim searches end on either side of their threshold when the boundary lies within a fraction of a millivolt of zero, and one code of the trim can be much larger than the mean step, so that version measured the calibration's last step. At ss_125C_1v71 the sub-lanes settled on trims 19, 19, 19 and 18, their boundaries lay at −0.16, −0.16, +0.16 and +3.91 mV, and the spread read 1.73 mean steps of 2.34 mV, although the four conversion chains agree.

The first search costs five conversions a sub-lane (24 against 19), and the second fits beside the searches of sub-lanes 1 to 3. Benches share no results, so the step cannot come from the vtc bench. A first version measured the step between neighbouring codes. At tt it read 0.31 mV between trims 14 and 15 at range 2, where the trim's mean step is about 2.4 mV, which made a spread of 0.94 mV three steps, so the step is now the mean over eight codes. Searching the zeros at a coarser resolution would have cost less but made a third of a step at ss_n40C_1v71 a whole one.

The bench also reads every node of each time amplifier, and the VTC outputs that drive it, at each sampling edge after the first conversion, and prints the worst distance from its reset level node by node (ta_reset_start1_mv and so on) and over all nodes (ta_reset_mv). No row holds it yet. It shows whether a conversion starts from the state that the reset should leave, which the spread alone cannot tell apart from the bench's own errors.

## Repeatability

A review deck of four sub-lanes on one rx_pad at ff_n40C_1v89 read −2 mV as codes 3, 4, 4, 4 on one conversion and 4, 5, 3, 4 on the next. We looked for the cause in a scratch deck of one sub-lane (its own timing_gen and banks, ideal vref, a 50 ohm and 150 fF input), which converted 0 mV after 0, −100, +100 and −40 mV, 13 conversions in all, and compared the lead at the VTC outputs and at the time amplifier's outputs over the conversions at 0 mV (schematic, 21 Dec 2026).

| Deck | VTC lead at 0 mV (ps) | spread | amplifier lead at 0 mV (ps) | spread |
|---|---|---|---|---|
| ff, amplifier before its reset fix, 20 ps largest step | 26.49 to 27.81 | 1.33 | 112.3 to 123.1 | 10.7 |
| ff, amplifier with its reset fix, 20 ps largest step | 27.77 to 27.91 | 0.14 | 107.2 to 112.3 | 5.2 |
| ff, amplifier with its reset fix, 2 ps largest step | 26.97 to 27.07 | 0.10 | 114.6 to 115.1 | 0.51 |
| tt, amplifier with its reset fix, 20 ps largest step | 32.57 to 33.83 | 1.25 | 138.7 to 147.4 | 8.7 |
| tt, amplifier with its reset fix, 2 ps largest step | 32.32 to 33.22 | 0.90 | 142.7 to 146.6 | 3.95 |

- The time amplifier's unrecovered first stage (note "Time amplifier: reset of the first stages") made the amplifier's lead depend on the conversion before by several ps at ff. The reset fix of these decks was a foot that was later taken out, and the reset is now fixed without one.
- At a 20 ps largest step the remaining spread at ff follows the bank that a conversion writes (107.2 to 107.7 ps on bank B, 111.4 to 112.3 ps on bank A), not the input before, and both VTC edges move by 2 ps together. At a 2 ps step it is gone (0.51 ps, 0.4 mV at the input), so it is the integration error of the 20 ps step, which the other edges in the deck move from one conversion to the next. The review deck's spread of the q3 balance (1.9 to 19.2 ps) is of this size.
- At tt the VTC lead still depends on the input before, at a 2 ps step as well: 32.32 ps after +100 mV, 32.92 ps after 0 mV, 33.07 ps after −40 mV and 33.22 ps after −100 mV, the same on either bank. That is 0.9 ps for 200 mV, about 1 % of the step before, or ±1.1 mV at the input for ±100 mV before it. The amplifier only scales it (3.95 ps), so it comes from the VTC's held nodes or ramps, which have one UI to recover. At ff it is 0.1 ps.

The same holds with four sub-lanes. A deck of the conversion bench's netlist at ff_n40C_1v89 with fixed settings (cal off, range 3, trim 24 in every sub-lane, each input at −2 mV on its own 50 ohm and 150 fF) ran nine conversions a sub-lane:

| Largest step | VTC lead, conversions 2 to 8, all sub-lanes (ps) | amplifier lead (ps) | amplifier lead of the four sub-lanes at the last conversion (ps) |
|---|---|---|---|
| 20 ps | 26.40 to 27.97 | 113.7 to 123.9 | 122.4, 119.5, 117.1, 120.4 |
| 4 ps | 26.41 to 27.05 | 111.7 to 114.9 | 112.0, 112.3, 111.9, 111.7 |

At 4 ps the sub-lanes agree within 0.6 ps at every conversion (0.45 mV at the input) and drift together as the deck settles from its operating point. At 20 ps they scatter by up to 10 ps, which is 7 mV at the input at ff. The bench's spread figure at tt and ff was therefore mostly integration error, and the bench now runs at a 10 ps largest step (see "Integration step").

## Integration step

With the VTC's second cut the error of the 20 ps step grew. Fixed-setting decks of the bench's netlist at ff_n40C_1v89 (cal off, range 1, trim 7, +12 mV on every input, eight conversions a sub-lane, plain ngspice, schematic, 21 Dec 2026) gave:

| Deck | amplifier lead, conversions 1 to 7 of all sub-lanes (ps) | widest spread of the four sub-lanes at one conversion (ps) | VTC lead (ps) | CPU-s |
|---|---|---|---|---|
| old first stages, 20 ps | 111.0 to 143.6 | 23.9 | 28.48 to 30.70 | 206 |
| old first stages, 20 ps, trtol 1 | 126.1 to 128.9 | 1.83 | 29.72 to 30.00 | 390 |
| old first stages, 4 ps | 123.5 to 125.0 | 1.09 | 29.42 to 29.70 | 405 |
| reset fix, 20 ps | 108.8 to 136.2 | 24.9 | 27.98 to 30.43 | 185 |
| reset fix, 10 ps | 123.8 to 125.2 | 1.06 | 29.82 to 30.15 | 222 |

- The scatter does not come from the time amplifier's reset, since it is as large with the reset fixed (note "Time amplifier: reset of the first stages"). It is the integration error of the amplifier's slow-mode edges, which the 20 ps step leaves to the local truncation error control, and which the other sub-lanes' edges move from one conversion to the next.
- At 10 ps the sub-lanes agree within 1.1 ps at the amplifier's output, as at 4 ps, which is about 1 mV at the VTC input at ff. A tighter trtol at 20 ps removes most of it too, but costs as much as the 4 ps step.
- In this deck the 10 ps step cost 1.2 times the 20 ps one. In the bench it costs 1.0 to 1.1 times, because the bench's stops already restart the step at every conversion.

ngspice drops a stop that falls within rounding of a time point, and on a 10 ps grid the bench's first stop (8 UI, 5 ns) does. The run then went on to its end with nothing read. The first stop now sits 3 ps off the grid, and the bench ends without figures (so every row fails) when any stop is missed, which it checks after each one.

## Reading the code

Our first version read the bank flip-flops one UI after the phases ended a conversion. Once timing_gen moved the bank clock later, that read fell before the flip-flops had switched at ss, so every search step used the code of the conversion before last and the trim search wandered. The bench now measures the bank clock's delay on the first conversion and reads the TDC outputs 50 ps after that edge, before the TDC reset clears them (it rises 78 to 133 ps after the bank clock).

The settings for a sub-lane's next conversion change at that read, so they must change before the sub-lane's next sampling edge. The bench prints the lead (settings_lead_ps) and fails its time and margin figures when it is under 50 ps. At ss_n40C_1v71 en rises about 280 ps after the bench's phase source, and the lead is 136 ps with the bank clock 2.30 ns after en.

## Sub-lane spread

At ff the four sub-lanes settle on trims 20 or 21, 26, 26 or 27 and 24 to 26 at range 3, so sub-lane 0 sits apart from the others. Taking the trim found in one sub-lane for all four left the zero of sub-lane 0 at +13.4 mV, which is why every sub-lane now searches its own trim. The cause of the spread has not been found yet.

At ff one trim step of sub-lane 0 moves its zero by 9 to 13 mV, far more than the 2.4 mV of a trim step at tt. Its code 3 is nearly missing there: in the run of the table below, −7.5 mV gave code 2, −6.25 and −5.3 mV gave code 3, and −5.0 mV gave code 4. Trim 21 puts the zero at −5.2 mV in the table below (−0.8 mV in the bench as it was), and trim 20, which a run with KLU alone found, at +8.3 mV, outside the ±8 mV row. The last step of the trim search decides between them, so the zero row at ff passes or fails on which side of its threshold one conversion falls.

At ss the range search ties. Trim 19 at range 0 and trim 13 at range 1 lie equally far from 16, and range 0 is kept. A run that differed only in the transient's end time and in the bisection found trim 20 at range 0 and kept range 1 at trims 13.

## Results at a 10 ps step

Conversion bench with the VTC's second cut, `signoff sim` (ss_n40C_1v71 through benches/crossed/crossed.toml), schematic, 21 Dec 2026. "Before" is the bench at its 20 ps step with the old first stages of the time amplifier, "after" the bench at 10 ps with the reset fix of the note "Time amplifier: reset of the first stages". ss_125C_1v71 was not run before.

| Figure | tt before | tt | ss_125C_1v71 | ff before | ff | ss_n40C_1v71 before | ss_n40C_1v71 |
|---|---|---|---|---|---|---|---|
| range kept; trims of sub-lanes 0 to 3 | 1; 7, 6, 7, 7 | 1; 11, 11, 11, 11 | 1; 9, 9, 9, 9 | 1; 7, 9, 11, 6 | 1; 13, 13, 13, 12 | 0; 12, 12, 12, 12 | 2; 22, 22, 22, 23 |
| zero_mv (conversion_zero) | +3.91 | +2.66 | +2.66 | +14.22 | −2.34 | +2.66 | +2.66 |
| sign boundaries of sub-lanes 0 to 3 (mV) | 3.91, −2.34, 0.16, 1.09 | 2.66, 2.66, 2.66, 0.78 | 2.66, 2.03, 1.09, 1.09 | 14.22, 10.78, 9.84, 5.78 | −2.34, −2.34, −2.34, −2.66 | 2.66, 2.66, 2.66, −0.47 | 2.66, 2.66, 1.09, 2.97 |
| trim_step_mv | 2.85 | 2.93 | 2.97 | 3.32 | 2.30 | 3.75 | 2.77 |
| zero_spread_steps (conversion_zero_spread) | 2.19 | 0.64 | 0.53 | 2.54 | 0.14 | 0.83 | 0.68 |
| code1_mv, code6_mv, code7_mv | −42.0, +51.0, +78.9 | −47.9, +56.4, +77.9 | −48.6, +66.7, +109.3 | −28.3, +45.9, +61.5 | −45.5, +42.0, +62.6 | −37.7, +99.9, +139.8 | −61.9, +81.2, +124.8 |
| time_ns (conversion_time) | 1.597 | 1.636 | 2.014 | 1.217 | 1.304 | 2.256 | 2.094 |
| margin_ps (conversion_margin) | 614 | 574 | 295 | 918 | 830 | 72 | 234.5 |
| ta_reset_mv | 1698 | 24.0 | 81.3 | 230 | 25.4 | 1720 | 685 |
| vref_error_mv | 0.33 | 0.54 | 0.34 | 0.16 | 0.33 | 0.20 | 0.14 |
| conversions a sub-lane | 31 | 24 | 31 | 29 | 24 | 31 | 31 |
| CPU-s of the analysis | 430 | 474 | 608 | 529 | 539 | 453 elapsed | 599 |

- conversion_zero_spread is met at every corner run, and at ff the four sub-lanes now agree within one step of the bisection (0.31 mV). Calibration puts every sub-lane on the same trim, or one code apart, where the sub-lanes at ff spread over trims 6 to 11 before.
- conversion_zero at ff reads −2.34 mV, where runs of the same circuits at 20 ps read −5.2, +3.3, +8.3 and +14.2 mV. To see whether the ff figures now repeat, we reran the bench's own ff deck with device bypass off (plain ngspice, 21 Dec 2026), which moved code 1 and code 6 by 12 and 26 mV at 20 ps. Calibration kept range 1 at trim 12 in every sub-lane (13, 13, 13 and 12 with bypass), the zero read +0.16 mV, one trim code (2.5 mV) from the run above, code1_mv, code6_mv and code7_mv −44.7, +43.2 and +64.3 mV (within 1.7 mV of it), zero_spread_steps 0.63, time 1.282 ns and margin 852 ps, in 640 CPU-s. What is left is the calibration's last decision, which falls on either side of its threshold when the zero lies within a fraction of a trim step of it.
- conversion_time and conversion_margin are met at ss_n40C_1v71 (2.094 ns, 234.5 ps), but the time is only 6 ps inside the row. It fell by 162 ps with the reset fix, because the first stage now starts each conversion in its fast mode.
- conversion_code6 misses at ss_125C_1v71 (+66.7 mV) and ss_n40C_1v71 (+81.2 mV), and conversion_code1 at ss_n40C_1v71 (−61.9 mV). These follow the VTC's gain at the range kept and are not changed here.
- The bench costs 1.0 to 1.1 times its 20 ps runs of the same day at tt and ff. The conversions a sub-lane depend on where the boundaries fall (24 to 31).

## Results with the replica bank clock

Conversion bench of this version (two searches, every sub-lane at sub-lane 0's trim), schematic with time_amp's reset fix and timing_gen's replica bank clock delay, `signoff sim` on 21 Dec 2026. ss_n40C_1v71 runs through benches/crossed/crossed.toml. The tt and ss runs timed the arbiter outputs with the bench's earlier rule (from the output's reset when it was still high at the sampling edge), which gives the same figures when no output is high at that edge; the ff run failed with that rule and was repeated with the present one.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 |
|---|---|---|---|---|
| range kept; trims of sub-lanes 0 to 3 | 2; 13, 13, 13, 14 | 0; 19, 19, 19, 18 | 3; 25, 25, 27, 23 | 0; 22, 22, 22, 21 |
| zero_mv (conversion_zero) | +0.78 | −0.16 | +1.72 | +0.16 |
| sign boundaries of sub-lanes 0 to 3 at sub-lane 0's trim (mV) | 0.78, 1.72, 1.09, 2.34 | −0.16, −0.16, −0.16, +0.78 | 1.72, 2.34, 5.16, 2.34 | 0.16, −0.16, −0.16, −0.47 |
| trim_step_mv (mean of eight codes) | 1.37 | 2.34 | 2.27 | 0.66 |
| zero_spread_steps (conversion_zero_spread, at most 1) | 1.14 | 0.40 | 1.52 | 0.94 |
| code1_mv, code6_mv, code7_mv | −18.6, +25.2, +40.7 | −17.0, +23.2, +35.8 | −27.1, +55.7, +79.4 | −6.1, +6.3, +9.2 |
| time_ns (conversion_time) | 1.471 | 1.886 | 1.184 | 2.155 |
| margin_ps (conversion_margin) | 727 | 410 | 941 | 160 |
| settings_lead_ps | 251 | 154 | 324 | 136 |
| conversions a sub-lane | 24 | 24 | 31 | 30 |
| ngspice elapsed time (s), loaded machine | 323 | 285 | 592 | 417 |

- conversion_zero_spread is missed at tt (1.14) and ff (1.52). At ff sub-lane 2 sits 2.8 to 3.4 mV above the others, and its calibration also ended two codes higher (27 against 25). At 0.28 ps/mV a 1 ps error of an edge is 3.6 mV there, and the repeatability decks above show that the bench's 20 ps step makes errors of that size, which a 4 ps step removes.
- At ss_n40C_1v71 the margin to the bank clock is met (160 ps against 11.1 ps before), and conversion_time is not (2.155 ns against 2.1). With this VTC the code 6 to 7 boundary lies at +9.2 mV, so the bisection lands within 0.55 mV, about 6 ps at the TDC, of stage 6's balance, and its arbiter resolves slowly. An earlier run of the same circuits that used the bench's first spread search found that boundary at +10.7 mV and 2.063 ns. The VTC's clock to stop (454 ps at this corner) and the ramp's gain are not changed here.
- Codes 6 and 7 are no longer read low at ss_n40C_1v71: the crossed-corner run put those boundaries at +50.2 and +131.5 mV, because the bisection found where a decision still came before the bank clock.
- The locked corners keep conversion_time (1.886 ns at ss) and conversion_margin (727, 410 and 941 ps).
- The bench now costs 24 conversions where 19 did, and 31 at ff, where codes 6 and 7 lie past the first brackets.

## Results

Conversion bench at HEAD's circuits (those of 3d59e3a), schematic, 20 Dec 2026. "Before" is the bench as it was at tt, and the same with KLU at ss and ff. At ss it reproduced the clean-clone figures of 3d59e3a.

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| range kept | 1 | 1 | 0 | 0 | 3 | 3 |
| trims found at ranges 0 to 3 | 27, 20, 11, 6 | 27, 20, 11, 5 | 19, 13, 8, 2 | 19, 13, 8, 2 | 31, 31, 31, 25 | 31, 31, 31, 23 |
| trims of sub-lanes 0 to 3 | 21, 20, 20, 20 | 21, 20, 20, 20 | 19, 20, 20, 20 | 20, 20, 20, 20 | 21, 26, 26, 25 | 21, 26, 26, 24 |
| zero_mv | −0.78 | −1.72 | +2.66 | −0.16 | −0.78 | −5.16 |
| code1_mv | −20.51 | −20.90 | −16.60 | −17.38 | −40.43 | −40.43 |
| code6_mv | +26.76 | +26.37 | +19.34 | +18.55 | +47.07 | +47.07 |
| code7_mv | +36.91 | +36.37 | +30.90 | +30.35 | +62.07 | +60.98 |
| time_ns | 1.425 | 1.420 | 1.848 | 1.848 | 1.091 | 1.147 |
| margin_ps | 710 | 715 | 376 | 377 | 986 | 927 |
| vref_error_mv | 0.13 | 0.20 | 0.41 | 0.50 | 0.33 | 0.28 |
| vref_ripple_mv | 0.64 | 0.74 | 0.65 | 0.77 | 0.88 | 0.86 |
| CPU-s | 850 (no KLU) | 248, 302 | 366 | 255 | 611 | 338 |

Every row is met at the three corners. The ranges agree, and the trims agree except for the last bit of one search at each corner (range 3 at tt, sub-lane 0 at ss, range 3 and sub-lane 3 at ff), each a decision on its threshold. The boundaries do not agree within the bisection's resolution. They move by up to 0.9 mV at tt and 0.8 mV at ss where the trims agree, by the 2.8 mV of sub-lane 0's trim step for the zero at ss, and by 4.4 mV for the zero at ff, whose code 3 is nearly missing. The solver alone moves them as much: at ff the bench as it was, with KLU instead of the sparse solver, put code 1 at −40.43 against −43.2 mV and code 6 at +47.07 against +44.7 mV in the clean-clone run.

## Cost

The bench must run in at most 300 CPU-s a corner. It took 822 (tt), 728 (ss) and 1,114 s (ff) in the clean-clone CI run of 3d59e3a. Every run below is schematic and ran on the shared machine with other jobs (load 5 to 9 on 8 cores), so the CPU times compare only roughly. Time points and Newton iterations do not depend on the load.

| Run (20 Dec 2026) | Corner | CPU-s | Time points (rejected) | Iterations | Kept |
|---|---|---|---|---|---|
| the bench as it was (sparse solver, default tolerances) | tt | 850 | 4,363 (289) | 22,459 | |
| the same with KLU | ss | 366 | 4,348 (142) | 20,284 | KLU |
| the same with KLU, bypass, vntol 1 mV and abstol 1 nA (lane settings) | tt | about 300 | 4,374 (289) | 20,376 | |
| 19 conversions, lane settings | tt | 275 | 3,648 (262) | 16,994 | schedule |
| 19 conversions, calibration in a first transient at a 40 ps step, bisection in a second at 20 ps | tt | stopped after the calibration | | | no |
| 19 conversions, bypass with vntol 0.1 mV and abstol 0.1 nA | tt | 248 | 3,646 (267) | 17,970 | yes |
| the same | ss | 255 | 3,656 (141) | 16,176 | yes |
| the same | ff | 338 | 3,831 (637) | 24,380 | yes |
| the same with Gear integration | ff | 340 at 53 of 73 stops, then stopped | | | no |
| 19 conversions, lane settings | ff | 327 | 3,833 (627) | 22,860 | no |
| 19 conversions, bypass with vntol 0.1 mV and abstol 0.1 nA, banks reduced to their D side | tt | 240 | 3,644 (268) | 17,989 | no |
| 19 conversions, bypass with vntol 0.1 mV and abstol 0.1 nA, stops on a node instead of on time | tt | 212 | 3,176 (110) | 15,879 | no |
| 19 conversions, KLU alone | ss | 249 | 3,118 (9) | 14,822 | |
| 19 conversions, KLU alone | ff | 527 | 3,606 (643) | 27,864 | |
| 21 conversions (three to settle), KLU alone | ss | 317 | 3,430 (10) | 16,243 | |

- KLU took the solver from 350 to about 50 CPU-s at tt (factor and solve times) and changes nothing but rounding. Bypass with the lane's 1 mV and 1 nA put vref about 0.3 mV off at the sampling edges (0.39 against 0.13 mV), which is as large as the error that the bench checks, so the bench takes 0.1 mV and 0.1 nA. At ss bypass saved no time against KLU alone (255 against 249 CPU-s, with more rejected points), and at ff it saved a third (338 against 527). With the same schedule, range and sub-lane trims it moved code 1 and code 6 by 2.7 and 3.1 mV at ss.
- The schedule gives 19 conversions instead of 23 and ends the transient after the last one. One conversion settles the bench instead of three. vref starts 3.6 mV below vtt at conversion 1 and falls back with its 10 ns filter. With cal asserted both held nodes take vref, so the dip is common to both sides, and with the lane settings the range search at tt found the same trims (27, 20, 11 and 5) after one settling conversion as after three. During the bisection vref lies within 0.2 mV of vtt at tt (0.13 mV before). The bisection takes seven steps instead of eight by starting from the brackets above, and the timing comes from the bisection's own conversion at the final bracket's upper end instead of a 23rd conversion at the same input.
- The calibration in a first transient at a 40 ps largest step cost about three quarters of the 20 ps run up to the end of the trim search, but the range search decided differently from the fourth step of sub-lane 1 on. It found trims 26, 23, 10 and 5 instead of 27, 20, 11 and 5 and would keep range 2 instead of 1, so the search keeps the 20 ps step.
- Reducing each bank to its clock inverters and the D side of its flip-flops, which is the TDC's whole load, cut 2,464 of 14,109 equations but only 3 % of the time, with equal figures, so the bench keeps the whole banks.
- A stop on time sets a breakpoint, after which the step restarts small and at first order. Stopping on a bench node that follows time avoided that and saved 13 % of the time points, but the settings then change between time points under trapezoidal integration, and the trims moved by one or two steps and code 1 by 6.6 mV. The stops stay on time.
- A second settling conversion and more would hold the calibration closer to the old run, but at ss three settling conversions cost 317 CPU-s, and the range then flipped the other way.

The bench now takes 248 to 302 (tt), 255 (ss) and 338 CPU-s (ff) on the loaded machine, so ff still misses 300. The two tt figures are the same deck with the same time points and iterations under different load. At ff each point takes 6.4 Newton iterations against 4.9 at tt, and one point in seven is rejected by the truncation error. Neither the lane's looser tolerances (327 CPU-s, with code 1 and code 6 moved by 1.2 and 2.7 mV) nor Gear integration helps there. A bisection of six steps at twice the resolution would save one conversion of 19.
