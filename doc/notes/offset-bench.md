# Offset bench

The offset bench takes one sub-lane through the logic's range and trim search, then finds the input at which its code steps from 3 to 4, once with the range and trim that the search chose and once at trim 16 in the same range. `benches/offset.sp` is a plain deck in the sign-off configuration. Its control section runs one continuous transient, pauses it at fixed points of every conversion, reads the code and alters the bench sources, so every decision comes from a sub-lane that has been converting all along. Sign-off runs the deck once for each mismatch sample.

## Deck

- Sub-lane: vtc, time_amp, tdc and timing_gen as in `circuits/sublane.spice`, with its wire loads. The timing generator makes `en`, `rst` and both bank clocks.
- TDC load: the D side of both banks of pingpong_latch (pass gate and first inverter of each flip-flop) behind the bank's own clock inverters. The slaves and the capture stage are left out, and 11 fF on each inner clock net stands in for their gates.
- Input: a source behind 50 ohm (the line) drives the pad of `rx_pad`, and vref reaches the VTC through the pad cell's own filter from vtt. vtt is a supply at half of vdd.
- Clocks: phase 0 and phase 1 at 400 MHz, one UI apart, and the 200 MHz bank select. Each comes from a pulse source through two bench inverters and carries the load it sees in the receiver (27 fF on a phase, 10 fF on clk200).
- Controls: cal, trim and range come from DC sources through two bench inverters, so a change reaches the sub-lane with a gate edge. lvl_up and lvl_dn are low.
- Bank clock probe: an unloaded behavioural source gives the sum of clk_a and clk_b, so that a breakpoint can stop the run on a bank clock edge.
- Lead probe: start_amp and stop_amp are saved, and the control section measures their rising edges at half the supply in each conversion.
- Operating point: at ff_n40C_1v89 the operating point of this deck can settle with every node of the sub-lane near mid-rail, with 77 to 206 mA from vdd and en high at time zero. Nodesets on the phases, clk200, en and cal with 200 gmin steps gave the right point at every corner. A run whose en is high at time zero prints no offset.

## Conversions

The controls for conversion c change 1.8 ns after the sampling edge of conversion c − 1. Its ramps have ended by then, and the whole tracking time before c is left for the trim and range capacitors to charge. The code of conversion c − 2 is read from the TDC outputs at the bank clock edge that takes it. At ss that edge comes 2.45 ns after the sampling edge, only 50 ps ahead of the next one, so c is the first conversion that can act on it.

Each step of a search therefore waits one conversion for its result, and the bench fills that conversion with a second search or a second probe. The probes are placed by the lead at the time amplifier's outputs (start_amp to stop_amp, at half the supply), which the bench measures for every conversion. The TDC steps from code 3 to 4 at one lead, so the conversions seen so far bracket it between the largest lead with a code under 4 and the smallest with a code of 4 or more. A new probe goes where the lead is expected to cross the middle of that bracket, along the slope of the lead against trim or input taken from the last two conversions of the same search. No figure comes from a lead. Every decision and both ends of every bracket are codes, so a poor prediction costs conversions and nothing else.

| Step | Conversions (30 samples) |
|---|---|
| warm-up with cal high | 2 |
| range and trim search, ranges 0 and 2 on even conversions, ranges 1 and 3 on odd ones | 9 to 19 |
| offset at trim 16 with cal low | 5 to 22 |
| offset with the final range and trim | 5 to 13 |

The search finds, in each range, the highest trim with a code under 4. That is the trim on which the logic's bisection ends when the code rises with the trim, and the logic's order of ranges and its ends are kept. Ranges 0 and 1 start at trim 16, as the logic does, and the first probe of range 1 already uses the lead of the last warm-up conversion, which ran at range 1 and trim 16. Ranges 2 and 3 start one and two range steps below range 1, with the step taken from the trims of ranges 0 and 1 (7 codes when either is at an end). A range is finished when the trims on both sides of its result have been converted. A zero at trim 31 ends it at 31 and a one at trim 1 ends it at 0, which are the ends as the logic defines them. After four probes in one range the search bisects. A one is a code of 4 or more. The kept range is the one whose trim lies nearest 16 among the others, the lower one on a tie. When all four are at an end, the bench leaves range 0 at trim 16, as the logic does, and prints `calibration_failed = 1`.

Only the input changes during an offset search, so every conversion is a probe there. The offset at trim 16 is measured first. Its first two conversions sit 1.5 mV either side of the expected offset (3 mV plus 2.7 mV for each code of the final trim above 16) and give only leads, because vref is still recovering from cal. After that two probes go 0.24 mV apart around the predicted step, so a pair that straddles the step closes the bracket under the 0.25 mV resolution. Once mission conversions have codes on both sides, their lead bracket replaces the one from cal. When the pair misses, the search steps out from the end it has seen, twice as far each time, until it has both ends, and then narrows the bracket by the golden section: the new probe mirrors the one still converting in the bracket. The trimmed offset follows after one settle conversion, with its first probes 1.5 mV either side of the untrimmed offset shifted by 2.7 mV for each code of the final trim below 16. When the final trim is 16, the first search is already the trimmed one and is not repeated. A bracket that misses the step is widened to twice its width, again and again. Each search ends when the bracket is 0.25 mV wide or less and prints its midpoint. An offset that no bracket up to 0.5 V holds is not printed, so its row fails. The same holds for both offsets when a bank clock edge does not come within 1.2 ns of its change point.

## Figures

The input is the pad's DC level less vtt, which is what the line delivers. vref has no DC load, so its DC level is vtt. The pad's own kickback through the termination and vref's droop during conversions therefore count as offset.

| Figure | Meaning |
|---|---|
| trimmed_mv | input at which the code steps from 3 to 4, with the final range and trim and cal low |
| untrimmed_mv | the same at trim 16 in the final range |
| range, trim | final setting |
| search_trim0 to search_trim3 | trim that the search found in each range |
| calibration_failed | 1 when every range ended at an end of the trim |
| conversions | conversions simulated |

## Checks behind the shortcuts

These figures come from probe decks of tt_27C_1v80, sample 1, run by ngspice outside sign-off at range 1 and trim 16, with the input at zero, cal high for eight conversions and low after that. The lead is stop less start at the VTC outputs. At 0.4 ps/mV, 0.1 ps of lead is 0.25 mV.

| Conversion | 1 | 4 | 7 | 8 | 11 | 15 |
|---|---|---|---|---|---|---|
| lead, whole banks and capture loads (ps) | 32.782 | 32.680 | 32.642 | 31.363 | 31.302 | 31.265 |
| lead, D side of the banks only (ps) | 32.738 | 32.653 | 32.642 | 31.352 | 31.295 | 31.258 |
| vref less vtt at the sampling edge (mV) | −0.74 | −0.06 | +0.26 | +0.01 | +0.15 | +0.22 |

- The banks' slaves and capture loads moved the lead by at most 0.044 ps, and by 0.007 ps in steady mission, while they cost 37 % of the run.
- Conversion 0 converts from the operating point and leads by 6 ps more. From conversion 1 on, the lead in cal drifts by less than 0.1 ps, so two warm-up conversions are enough for the trim decisions (2.4 mV a code).
- vref follows its 1 kohm and 9.7 pF filter with a 10 ns time constant (four conversions). When cal falls it starts 0.24 mV from its mission level, and the lead follows it at 0.4 ps/mV. The offset at trim 16 is therefore measured first: its fine probes come three to eight conversions after cal falls, and those of the trimmed offset eight to fifteen, when vref is within 0.05 mV. With the trimmed offset measured first, tt sample 1 gave +3.10 and +3.14 mV in two trials against +3.25 mV, about the 0.1 mV that vref still lacked.
- With the settings alternating every conversion between range 1 at trim 16 and range 0 at trim 15, the leads differ from those of steady runs at the same settings by −0.07 ps and +0.03 ps (0.17 and 0.07 mV), in cal and in mission alike. This bias of the two interleaved searches is under a tenth of a trim code at range 1. The offset searches keep one range and one trim, so it does not reach the offsets.
- The conversion before a decision still moves it where the lead lies within about a third of a trim code of the step. With ranges 1 and 2 interleaved, tt sample 1 ended range 1 at trim 14, where the logic's pairing (range 0 with range 1, range 2 with range 3) gave 15: the decisive amplified lead at trim 15 was 0.7 ps above one that gave code 3 in range 0. The bench keeps the logic's pairing. Even so, the guided search converts the trims near the step in another order than the bisection, and nine of the 120 range results of the 30 samples moved by one code (see Results). Two of them are kept ranges, both at ss in range 0. In sample 5 the deciding trim 17 gave an amplified lead 0.3 ps under one that gave code 4 (a twentieth of a trim code), and in sample 8 trim 19 gave one about 4 ps over the largest lead with code 3 (a third of a trim code). The trimmed offset moved by one trim step there, to +1.61 mV from +4.04 mV and to +3.54 mV from +1.08 mV, both well inside 8 mV.
- The lead that steps the code is not exactly one figure. In mission it is sharp to 0.2 ps within one search, but between cal and mission and between ranges it moves by up to about 1 ps (0.4 mV), which is why a search prefers the bracket from its own mode once it has one.

## Against the previous bench

The previous bench ran the logic's bisection on every range and bisected both offsets by the golden section from fixed brackets, the trimmed one first. It needed 47 to 51 conversions a sample and 118 to 132 CPU-s on a quiet machine, and 115 to 194 CPU-s in the last CI run. Both decks were run on tt_27C_1v80, sample 1, on the same circuits. The figures of this bench are from its sign-off run below, and the CPU-s of both from one run of each deck outside sign-off, side by side on the same machine:

| Figure | previous bench | this bench |
|---|---|---|
| search_trim0 to search_trim3 | 22, 15, 8, 0 | 22, 15, 8, 0 |
| range, trim | 1, 15 | 1, 15 |
| trimmed_mv | +3.25 | +3.08 |
| untrimmed_mv | +0.12 | +0.10 |
| conversions | 49 | 24 |
| CPU-s | 146 | 62 |

## Cost

A profile of the previous bench (tt_27C_1v80, sample 1, with four other simulations on the machine) took 136 CPU-s for 49 conversions: 23 for the range and trim search, 14 for the trimmed offset and 12 for the offset at trim 16. The transient took 13,614 time points, 278 a conversion against the 250 that the 10 ps largest step forces, with 3.9 Newton iterations each, and device evaluation took 71 % of the analysis time. The cost is set by the devices of the sub-lane that converts, so we first tried to make a conversion cheaper and then cut the number of conversions.

| Attempt on tt_27C_1v80, sample 1 | Run | CPU-s | Time points | Iterations | Change in the figures | Kept |
|---|---|---|---|---|---|---|
| vntol 1 mV and abstol 1 nA | whole bench | 143 against 136 | 13,614 | 46,890 against 52,801 | trimmed +4.04 mV against +3.25, untrimmed +0.78 against +0.12 | no |
| 25 ps largest step | 13 conversions at range 1, trim 16, cal high | 28.9 against 41.4 | 1,692 against 3,536 | 7,757 against 13,661 | VTC lead +0.36 ps, amplified lead −6.1 ps | no |
| 50 ps largest step | the same | 22.8 | 1,330 | 6,611 | VTC lead +0.34 ps, amplified lead −10.4 ps | no |
| bank inputs as 3 fF on each TDC output and 12 fF on each bank clock | the same | 42.9 | 3,536 | 13,581 | leads within 0.04 ps | no, nothing saved |
| pulse sources on en, rst, clk_a and clk_b in place of timing_gen and the phase buffers | the same | 42.5 | 3,722 | 13,846 | VTC lead +24.0 ps, amplified lead −13.6 ps | no |
| probes placed by the amplified lead, offset at trim 16 first | whole bench | 62 against 146 | | | within the resolution where the kept trim held (see Results) | yes |

The looser tolerances saved 11 % of the iterations and no time, and moved both offsets by several times the resolution. A larger step halves the time points, but it moves the lead by a third of a trim code, which is enough to change the search in many samples, and the bench can't change the step within its one transient. The bank inputs are idle for most of a conversion, so device bypass already skips them. The pulse sources put en's edges within 0.5 ps of timing_gen's (falling at 20.677 ns and rising at 21.296 ns in the probe, 57 and 70 ps from 10 to 90 %) and rst's within 0.1 ps (21.072 and 21.520 ns), yet the VTC lead moved by 24 ps, and they saved nothing either. We did not look further into that lead.

Earlier attempts on the previous bench:

| Attempt | Conversions a sample | CPU-s |
|---|---|---|
| previous bench, whole banks | about 110 | 400 to 480 a sample |
| probe deck at tt, whole banks and capture loads | | 4.6 a conversion |
| probe deck, D side of the banks only | | 2.9 a conversion |
| probe deck, D-side banks, ideal phases and controls behind 1 kohm | | 3.0 to 3.4 a conversion |
| probe deck, D-side banks, 50 ps largest step with trtol=1 | | 2.9 a conversion, 16 % under the same deck at 10 ps |
| previous bench, mean of ten samples | 47 to 51 | 132 (tt), 129 (ss), 118 (ff) a sample |

Ideal phases and controls behind 1 kohm were rejected, because they moved the lead in cal by 4.3 ps and cut the change from cal to mission from −1.37 ps to −0.23 ps, which is the offset itself. The 50 ps step with trtol=1 scattered the lead by ±0.05 ps and the amplified lead by ±0.5 ps from conversion to conversion.

## Results

Sign-off ran all 30 runs of this bench (`signoff sim signoff/hebtime_rx.toml offset --corner CORNER --samples 10 -j 2`, schematic, seeds 1 to 10, circuits of f04b827) while five to seven other simulations shared the eight cores. The figures of the previous bench's run are in parentheses where they differ or for the offsets. CPU-s is the ngspice process's own time.

| Corner | Sample | search_trim0 to 3 | range, trim | trimmed_mv | untrimmed_mv | conversions | CPU-s |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 1 | 22, 15, 8, 0 | 1, 15 | +3.08 (+3.25) | +0.10 (+0.12) | 24 | 74.9 |
| tt_27C_1v80 | 2 | 29, 22 (23), 16, 9 (10) | 2, 16 | +3.09 (+2.99) | +3.09 (+3.13) | 22 | 70.4 |
| tt_27C_1v80 | 3 | 22, 14, 8, 0 | 1, 14 | +3.29 (+3.25) | −2.76 (−2.72) | 33 | 100.7 |
| tt_27C_1v80 | 4 | 19, 12, 5, 0 | 0, 19 | +3.33 (+3.25) | +11.95 (+11.92) | 32 | 99.8 |
| tt_27C_1v80 | 5 | 24, 17, 10, 3 | 1, 17 | +3.26 (+3.25) | +5.54 (+5.65) | 28 | 93.4 |
| tt_27C_1v80 | 6 | 23, 16, 10 (9), 2 | 1, 16 | −0.63 (−0.67) | −0.63 (−0.67) | 22 | 66.3 |
| tt_27C_1v80 | 7 | 25, 18, 11, 3 | 1, 18 | +2.86 (+2.83) | +7.65 (+7.63) | 28 | 98.8 |
| tt_27C_1v80 | 8 | 27, 19, 13 (12), 5 | 1, 19 | +3.84 (+3.91) | +11.72 (+11.87) | 30 | 111.1 |
| tt_27C_1v80 | 9 | 25, 18, 11, 4 | 1, 18 | +2.09 (+2.16) | +7.71 (+7.72) | 34 | 119.6 |
| tt_27C_1v80 | 10 | 20, 13, 6, 0 | 1, 13 | +1.47 (+1.49) | −7.33 (−7.29) | 23 | 81.5 |
| ss_125C_1v71 | 1 | 15, 8, 2, 0 | 0, 15 | +2.16 (+2.29) | −0.41 (−0.25) | 31 | 92.8 |
| ss_125C_1v71 | 2 | 21, 16, 10, 6 (7) | 1, 16 | +1.77 (+1.91) | +1.77 (+1.91) | 35 | 98.1 |
| ss_125C_1v71 | 3 | 13, 7, 0, 0 | 0, 13 | +2.81 (+2.83) | −5.57 (−5.40) | 27 | 77.2 |
| ss_125C_1v71 | 4 | 12, 5, 0, 0 | 0, 12 | +1.71 (+1.75) | −8.67 (−8.57) | 32 | 98.7 |
| ss_125C_1v71 | 5 | 17 (16), 10, 4, 0 | 0, 17 (0, 16) | +1.61 (+4.04) | +4.08 (+4.04) | 36 | 86.5 |
| ss_125C_1v71 | 6 | 15, 9, 2, 0 | 0, 15 | +1.11 (+1.08) | −1.89 (−1.90) | 33 | 83.5 |
| ss_125C_1v71 | 7 | 17, 11, 4, 0 | 0, 17 | +3.64 (+3.66) | +5.98 (+5.92) | 30 | 82.3 |
| ss_125C_1v71 | 8 | 18 (19), 12, 6 (5), 0 | 0, 18 (0, 19) | +3.54 (+1.08) | +8.90 (+8.87) | 28 | 87.5 |
| ss_125C_1v71 | 9 | 18, 12, 6, 2 (1) | 0, 18 | +2.38 (+2.29) | +7.13 (+7.23) | 33 | 108.3 |
| ss_125C_1v71 | 10 | 13, 6, 0, 0 | 0, 13 | +0.84 (+0.83) | −6.95 (−6.96) | 32 | 113.0 |
| ff_n40C_1v89 | 1 | 31, 31, 25, 18 | 3, 18 | +5.29 (+5.25) | +11.22 (+11.22) | 30 | 108.4 |
| ff_n40C_1v89 | 2 | 31, 31, 31, 28 | 3, 28 | +4.95 (+5.00) | +37.38 (+37.30) | 30 | 97.0 |
| ff_n40C_1v89 | 3 | 31, 31, 27, 19 | 3, 19 | +3.10 (+3.25) | +10.86 (+10.75) | 29 | 84.6 |
| ff_n40C_1v89 | 4 | 31, 31, 24, 15 | 3, 15 | +4.97 (+5.00) | +2.16 (+2.18) | 25 | 76.5 |
| ff_n40C_1v89 | 5 | 31, 31, 28, 20 | 3, 20 | +6.52 (+6.49) | +16.84 (+16.84) | 50 | 141.1 |
| ff_n40C_1v89 | 6 | 31, 31, 29, 21 | 3, 21 | +0.16 (+0.29) | +13.19 (+13.31) | 33 | 107.5 |
| ff_n40C_1v89 | 7 | 31, 31, 30, 22 | 3, 22 | +5.73 (+5.67) | +24.63 (+24.60) | 33 | 101.9 |
| ff_n40C_1v89 | 8 | 31, 31, 31, 25 | 3, 25 | +4.49 (+4.46) | +32.53 (+32.47) | 42 | 129.2 |
| ff_n40C_1v89 | 9 | 31, 31, 31, 24 | 3, 24 | +3.67 (+3.66) | +21.35 (+21.42) | 40 | 127.4 |
| ff_n40C_1v89 | 10 | 31, 31, 23, 15 | 3, 15 | +4.15 (+4.17) | +0.27 (+0.33) | 29 | 101.9 |

Every sample meets the 8 mV of offset_trimmed: the worst is +3.84 mV at tt (sample 8), +3.64 mV at ss (sample 7) and +6.52 mV at ff (sample 5). No sample failed calibration. In the 28 samples that kept the same range and trim, the trimmed offsets moved by at most 0.17 mV and the untrimmed by at most 0.17 mV, within the 0.25 mV resolution. Nine range results moved by one code, two of them in the kept range (see Checks behind the shortcuts).

A sample took 22 to 50 conversions (31 on average, 27.6 at tt, 31.7 at ss and 34.1 at ff) and 66 to 141 CPU-s (97 on average) on the loaded machine, 2.4 to 3.7 CPU-s a conversion. The longest runs are at ff, where the amplified lead moves only about 1 ps/mV and its step scatters by about 1 ps, so the first pair misses and the golden section finishes. The previous bench needed 47 to 51 conversions, and 115 to 194 CPU-s a sample in the last CI run. The aim of 50 CPU-s a sample is not met. It would take about 20 conversions on a quiet machine and about 14 under this load, while the range and trim search alone takes 11 to 21.

## Time step

The transient runs with KLU, device bypass and a 10 ps largest step. With the first-cut sub-lane at tt (sample 1, transistors), the boundary at trim 16 came out at −8.06 mV with a 20 ps step, −5.94 mV with 10 ps and −6.06 mV with 5 ps. A 20 ps step also moved the trim that the search found by one code.
