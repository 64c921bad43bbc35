# Offset bench

The offset bench takes one sub-lane through the logic's range and trim search, then finds the input at which its code steps from 3 to 4, once with the range and trim that the search chose and once at trim 16 in the same range. `benches/offset.sp` is a plain deck in the sign-off configuration. Its control section runs one continuous transient, pauses it at fixed points of every conversion, reads the code and alters the bench sources, so every decision comes from a sub-lane that has been converting all along. Sign-off runs the deck once for each mismatch sample.

## Deck

- Sub-lane: vtc, time_amp, tdc and timing_gen as in `circuits/sublane.spice`, with its wire loads. The timing generator makes `en`, `rst` and both bank clocks.
- TDC load: the D side of both banks of pingpong_latch (pass gate and first inverter of each flip-flop) behind the bank's own clock inverters. The slaves and the capture stage are left out, and 11 fF on each inner clock net stands in for their gates.
- Input: a source behind 50 ohm (the line) drives the pad of `rx_pad`, and vref reaches the VTC through the pad cell's own filter from vtt. vtt is a supply at half of vdd.
- Clocks: phase 0 and phase 1 at 400 MHz, one UI apart, and the 200 MHz bank select. Each comes from a pulse source through two bench inverters and carries the load it sees in the receiver (27 fF on a phase, 10 fF on clk200).
- Controls: cal, trim and range come from DC sources through two bench inverters, so a change reaches the sub-lane with a gate edge. lvl_up and lvl_dn are low.
- Bank clock probe: an unloaded behavioural source gives the sum of clk_a and clk_b, so that a breakpoint can stop the run on a bank clock edge.
- Operating point: at ff_n40C_1v89 the operating point of this deck can settle with every node of the sub-lane near mid-rail, with 77 to 206 mA from vdd and en high at time zero. Nodesets on the phases, clk200, en and cal with 200 gmin steps gave the right point at every corner. A run whose en is high at time zero prints no offset.

## Conversions

The controls for conversion c change 1.8 ns after the sampling edge of conversion c − 1. Its ramps have ended by then, and the whole tracking time before c is left for the trim and range capacitors to charge. The code of conversion c − 2 is read from the TDC outputs at the bank clock edge that takes it. At ss that edge comes 2.45 ns after the sampling edge, only 50 ps ahead of the next one, so c is the first conversion that can act on it.

Each step of a search therefore waits one conversion for its result. The bench fills that conversion with a second search:

| Step | Conversions |
|---|---|
| warm-up with cal high | 2 |
| ranges 0 and 2 on even conversions, ranges 1 and 3 on odd ones, trim bits 4 to 0 | 20 |
| waiting for the last result of the odd search | 1 to 2 |
| settle after cal falls | 2 |
| offset with the final range and trim | about 11 |
| settle after the trim goes to 16 | 1 |
| offset at trim 16 | about 11 |

The search is the one that the logic runs, with one conversion in place of each majority of 32 codes, because a transient run is noiseless. A code of 4 or more is a one. A one clears the trim bit that was just set. A range is at an end when its trim is 0 after a one or 31 after a zero. The kept range is the one whose trim lies nearest 16 among the others, the lower one on a tie. When all four are at an end, the bench leaves range 0 at trim 16, as the logic does, and prints `calibration_failed = 1`.

Only the input changes during an offset search, so every conversion is a probe there. While one probe converts, the next one is placed at its mirror image in the bracket, which narrows the bracket by 0.618 a conversion once both ends have been seen. The first search starts from ±6 mV. The second starts from ±4 mV around the first offset shifted by 2.4 mV (a nominal trim step) for each code from the final trim to 16, downward when the final trim lies below 16. A bracket that misses the step is widened to twice its width, again and again. Each search ends when the bracket is 0.25 mV wide and prints its midpoint. An offset that no bracket up to 0.5 V holds is not printed, so its row fails. The same holds for both offsets when a bank clock edge does not come within 1.2 ns of its change point.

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
- vref follows its 1 kohm and 9.7 pF filter with a 10 ns time constant (four conversions). When cal falls it starts 0.24 mV from its mission level, and the lead follows it at 0.4 ps/mV. The first probes of the offset search lie millivolts from the step, and the fine probes come eight or more conversions after cal falls, when vref is within 0.04 mV.
- With the settings alternating every conversion between range 1 at trim 16 and range 0 at trim 15, the leads differ from those of steady runs at the same settings by −0.07 ps and +0.03 ps (0.17 and 0.07 mV), in cal and in mission alike. This bias of the two interleaved searches is under a tenth of a trim code at range 1. The offset searches keep one range and one trim, so it does not reach the offsets.

## Against the previous bench

The previous bench decided each step on the second conversion after it, waited 20 conversions after each change of cal, bisected from a fixed bracket and loaded the TDC with whole banks and capture flip-flops. Both decks were run on ss_125C_1v71, sample 1, on the same circuits:

| Figure | previous bench | this bench |
|---|---|---|
| search_trim0 to search_trim3 | 15, 8, 2, 0 | 15, 8, 2, 0 |
| range, trim | 0, 15 | 0, 15 |
| trimmed_mv | +2.375 | +2.292 |
| untrimmed_mv | −0.125 | −0.246 |
| conversions | 112 | 49 |
| CPU-s | 447 | 129 (mean of the corner) |

Both offsets agree within the 0.25 mV resolution. A rerun of this sample with 12 settle conversions after cal falls gave the same figures to the last digit, and tt sample 5 with the second search started 1.2 mV away gave +5.751 mV against +5.646 mV.

## Cost

| Attempt | Conversions a sample | CPU-s |
|---|---|---|
| previous bench, whole banks | about 110 | 400 to 480 a sample |
| probe deck at tt, whole banks and capture loads | | 4.6 a conversion |
| probe deck, D side of the banks only | | 2.9 a conversion |
| probe deck, D-side banks, ideal phases and controls behind 1 kohm | | 3.0 to 3.4 a conversion |
| probe deck, D-side banks, 50 ps largest step with trtol=1 | | 2.9 a conversion, 16 % under the same deck at 10 ps |
| this bench, mean of ten samples | 47 to 51 | 132 (tt), 129 (ss), 118 (ff) a sample |

Ideal phases and controls behind 1 kohm were rejected, because they moved the lead in cal by 4.3 ps and cut the change from cal to mission from −1.37 ps to −0.23 ps, which is the offset itself. They also saved nothing that the machine's scatter did not hide. The 50 ps step was rejected, because it scattered the lead by ±0.05 ps and the amplified lead by ±0.5 ps from conversion to conversion.

## Results

Sign-off ran all 30 runs (`signoff sim signoff/hebtime_rx.toml offset --corner CORNER --samples 10 -j 2`, schematic, seeds 1 to 10). Every sample meets the 8 mV of offset_trimmed: the worst is +3.91 mV at tt (sample 8), +4.04 mV at ss (sample 5) and +6.49 mV at ff (sample 5). No sample failed calibration.

| Corner | Sample | search_trim0 to 3 | range, trim | trimmed_mv | untrimmed_mv |
|---|---|---|---|---|---|
| tt_27C_1v80 | 1 | 22, 15, 8, 0 | 1, 15 | +3.25 | +0.12 |
| tt_27C_1v80 | 2 | 29, 23, 16, 10 | 2, 16 | +2.99 | +3.13 |
| tt_27C_1v80 | 3 | 22, 14, 8, 0 | 1, 14 | +3.25 | -2.72 |
| tt_27C_1v80 | 4 | 19, 12, 5, 0 | 0, 19 | +3.25 | +11.92 |
| tt_27C_1v80 | 5 | 24, 17, 10, 3 | 1, 17 | +3.25 | +5.65 |
| tt_27C_1v80 | 6 | 23, 16, 9, 2 | 1, 16 | -0.67 | -0.67 |
| tt_27C_1v80 | 7 | 25, 18, 11, 3 | 1, 18 | +2.83 | +7.63 |
| tt_27C_1v80 | 8 | 27, 19, 12, 5 | 1, 19 | +3.91 | +11.87 |
| tt_27C_1v80 | 9 | 25, 18, 11, 4 | 1, 18 | +2.16 | +7.72 |
| tt_27C_1v80 | 10 | 20, 13, 6, 0 | 1, 13 | +1.49 | -7.29 |
| ss_125C_1v71 | 1 | 15, 8, 2, 0 | 0, 15 | +2.29 | -0.25 |
| ss_125C_1v71 | 2 | 21, 16, 10, 7 | 1, 16 | +1.91 | +1.91 |
| ss_125C_1v71 | 3 | 13, 7, 0, 0 | 0, 13 | +2.83 | -5.40 |
| ss_125C_1v71 | 4 | 12, 5, 0, 0 | 0, 12 | +1.75 | -8.57 |
| ss_125C_1v71 | 5 | 16, 10, 4, 0 | 0, 16 | +4.04 | +4.04 |
| ss_125C_1v71 | 6 | 15, 9, 2, 0 | 0, 15 | +1.08 | -1.90 |
| ss_125C_1v71 | 7 | 17, 11, 4, 0 | 0, 17 | +3.66 | +5.92 |
| ss_125C_1v71 | 8 | 19, 12, 5, 0 | 0, 19 | +1.08 | +8.87 |
| ss_125C_1v71 | 9 | 18, 12, 6, 1 | 0, 18 | +2.29 | +7.23 |
| ss_125C_1v71 | 10 | 13, 6, 0, 0 | 0, 13 | +0.83 | -6.96 |
| ff_n40C_1v89 | 1 | 31, 31, 25, 18 | 3, 18 | +5.25 | +11.22 |
| ff_n40C_1v89 | 2 | 31, 31, 31, 28 | 3, 28 | +5.00 | +37.30 |
| ff_n40C_1v89 | 3 | 31, 31, 27, 19 | 3, 19 | +3.25 | +10.75 |
| ff_n40C_1v89 | 4 | 31, 31, 24, 15 | 3, 15 | +5.00 | +2.18 |
| ff_n40C_1v89 | 5 | 31, 31, 28, 20 | 3, 20 | +6.49 | +16.84 |
| ff_n40C_1v89 | 6 | 31, 31, 29, 21 | 3, 21 | +0.29 | +13.31 |
| ff_n40C_1v89 | 7 | 31, 31, 30, 22 | 3, 22 | +5.67 | +24.60 |
| ff_n40C_1v89 | 8 | 31, 31, 31, 25 | 3, 25 | +4.46 | +32.47 |
| ff_n40C_1v89 | 9 | 31, 31, 31, 24 | 3, 24 | +3.66 | +21.42 |
| ff_n40C_1v89 | 10 | 31, 31, 23, 15 | 3, 15 | +4.17 | +0.33 |

Every trimmed offset is positive, which is the mission kick of the note on the offset left by calibration. At ff the search ends at trim 31 in ranges 0 and 1 in every sample and keeps range 3, where sample 2 needs trim 28 and starts from +37.3 mV at trim 16. That leaves three codes of trim above it.

## Time step

The transient runs with KLU, device bypass and a 10 ps largest step. With the first-cut sub-lane at tt (sample 1, transistors), the boundary at trim 16 came out at −8.06 mV with a 20 ps step, −5.94 mV with 10 ps and −6.06 mV with 5 ps. A 20 ps step also moved the trim that the search found by one code.
