# Offset bench

The offset bench takes one sub-lane through the logic's range and trim search, then finds the input at which its code steps from 3 to 4, once with the range and trim that the search chose and once at trim 16 in the same range. `benches/offset.sp` is a plain deck in the sign-off configuration. Its control section runs one continuous transient, pauses it at fixed points of every conversion, reads the code and alters the bench sources, so every decision comes from a sub-lane that has been converting all along. Sign-off runs the deck once for each mismatch sample.

## Deck

- Sub-lane: vtc, time_amp, tdc and timing_gen as in `circuits/sublane.spice`, with its wire loads. The timing generator makes `en`, `rst` and both bank clocks.
- TDC load: the D side of both banks of pingpong_latch (pass gate and first inverter of each flip-flop) behind the bank's own clock inverters. The slaves and the capture stage are left out, and 11 fF on each inner clock net stands in for their gates.
- Input: a source behind 50 ohm (the line) drives the pad of `rx_pad`, and vref reaches the VTC through the pad cell's own filter from vtt. vtt is a supply at half of vdd.
- Clocks: phase 0 and phase 1 at 400 MHz, one UI apart, and the 200 MHz bank select. Each comes from a pulse source through two bench inverters and carries the load it sees in the receiver (27 fF on a phase, 10 fF on clk200).
- Controls: cal, trim and range come from DC sources through two bench inverters, so a change reaches the sub-lane with a gate edge. lvl_up and lvl_dn are low.
- Bank clock probe: an unloaded behavioural source gives the larger of clk_a and clk_b, so that a breakpoint can stop the run on a bank clock edge.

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

Only the input changes during an offset search, so every conversion is a probe there. While one probe converts, the next one is placed at its mirror image in the bracket, which narrows the bracket by 0.618 a conversion once both ends have been seen. The first search starts from ±6 mV. The second starts from ±4 mV around the first offset less 2.4 mV (a nominal trim step) for each code between the final trim and 16. A bracket that misses the step is widened to twice its width, again and again. Each search ends when the bracket is 0.25 mV wide and prints its midpoint. An offset that no bracket up to 0.5 V holds is not printed, so its row fails. The same holds for both offsets when a bank clock edge does not come within 1.2 ns of its change point.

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

These figures come from probe decks of tt_27C_1v80, sample 1, at range 1 and trim 16, with the input at zero, cal high for eight conversions and low after that. The lead is stop less start at the VTC outputs. At 0.4 ps/mV, 0.1 ps of lead is 0.25 mV.

| Conversion | 1 | 4 | 7 | 8 | 11 | 15 |
|---|---|---|---|---|---|---|
| lead, whole banks and capture loads (ps) | 32.782 | 32.680 | 32.642 | 31.363 | 31.302 | 31.265 |
| lead, D side of the banks only (ps) | 32.738 | 32.653 | 32.642 | 31.352 | 31.295 | 31.258 |
| vref less vtt at the sampling edge (mV) | −0.74 | −0.06 | +0.26 | +0.01 | +0.15 | +0.22 |

- The banks' slaves and capture loads moved the lead by at most 0.044 ps, and by 0.007 ps in steady mission, while they cost 37 % of the run.
- Conversion 0 converts from the operating point and leads by 6 ps more. From conversion 1 on, the lead in cal drifts by less than 0.1 ps, so two warm-up conversions are enough for the trim decisions (2.4 mV a code).
- vref follows its 1 kohm and 9.7 pF filter with a 10 ns time constant (four conversions). When cal falls it starts 0.24 mV from its mission level, and the lead follows it at 0.4 ps/mV. The first probes of the offset search lie millivolts from the step, and the fine probes come eight or more conversions after cal falls, when vref is within 0.04 mV.
- With the settings alternating every conversion between range 1 at trim 16 and range 0 at trim 15, the leads differ from those of steady runs at the same settings by −0.07 ps and +0.03 ps (0.17 and 0.07 mV), in cal and in mission alike. This bias of the two interleaved searches is under 8 % of a trim code. The offset searches keep one range and one trim, so it does not reach the offsets.

## Cost

| Attempt | Conversions a sample | CPU-s |
|---|---|---|
| Each step decided on the second conversion after it, 20 settle conversions after each change of cal, whole banks | about 110 | 400 to 480 |
| Ideal phases and RC-driven controls on top of the D-side banks (probe deck, tt) | | 2.3 a conversion |
| Largest step 50 ps with trtol=1 (probe deck, tt) | | 2.9 a conversion, 16 % less than at 10 ps |
| Interleaved searches, probes on every offset conversion, D-side banks, two settle conversions | about 49 | see below |

Ideal phases and controls behind 1 kohm were rejected, because they moved the lead in cal by 4.3 ps and cut the change from cal to mission from −1.37 ps to −0.23 ps, which is the offset itself. The 50 ps step was rejected, because it scattered the lead by ±0.05 ps and the amplified lead by ±0.5 ps from conversion to conversion.

## Time step

The transient runs with KLU, device bypass and a 10 ps largest step. With the first-cut sub-lane at tt (sample 1, transistors), the boundary at trim 16 came out at −8.06 mV with a 20 ps step, −5.94 mV with 10 ps and −6.06 mV with 5 ps. A 20 ps step also moved the trim that the search found by one code.
