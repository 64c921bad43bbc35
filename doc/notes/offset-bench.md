# Offset bench

The offset bench takes one sub-lane through the logic's range and trim search, then finds the input at which its code steps from 3 to 4, once with the range and trim that the search chose and once at trim 16 in the same range. `benches/offset.sp` is a plain deck. Its control section runs one continuous transient, pauses it before each sampling edge, reads the banks and alters the bench sources, so every decision comes from a sub-lane that has been converting all along. Signoff runs the deck once for each mismatch sample.

## Deck

- Sub-lane: `circuits/sublane.spice` as in the receiver, so the VTC, time amplifier and TDC carry their own wire loads, the ping-pong banks are the TDC's load and the timing generator makes `en` and `rst`.
- Input: a source behind 50 ohm (the line) drives the pad of `rx_pad`, and vref reaches the VTC through the pad cell's own filter from vtt. vtt is a supply at half of vdd.
- Clocks: phase 0 and phase 1 at 400 MHz, one UI apart, and the 200 MHz bank select. Each comes from a pulse source through two bench inverters and carries the load it sees in the receiver (27 fF on a phase, 10 fF on clk200).
- Controls: cal, trim and range come from DC sources through two bench inverters, so a change reaches the sub-lane with a gate edge. lvl_up and lvl_dn are low.
- Loads: every bank output drives the D-pin gates of a capture flip-flop (0.42 um nfet and pfet), and sel_out drives 11 fF.

## Search

The search is the one that the logic runs, with one conversion in place of each majority of 32 codes, because a transient run is noiseless. The settle count of the logic (five words) passes after cal rises at the start and again after it falls.

| Step | Conversions |
|---|---|
| settle with cal high | 20 |
| ranges 0 to 3, trim bits 4 to 0 | 40 |
| settle after cal falls | 20 |
| bisection with the final range and trim | about 14 |
| trim 16, then bisection | about 18 |

Conversion n is read from its bank (A for even n, B for odd n) 300 ps after the sampling edge of conversion n + 1, and the sources change at that moment. At ss a bank holds its code 2.45 ns after the sampling edge (sample 1), only 50 ps ahead of the next one, so no input or trim can change in time for conversion n + 1. Conversion n + 1 has then been sampled with the old setting. A new trim also needs a whole conversion to charge its capacitors: when the trim rose from 0 to 16 just ahead of a sampling edge, that conversion gave code 5 and the next one code 6 (ss, first-cut sub-lane, sample 1). Every step therefore decides on conversion n + 2.

A code of 4 or more is a one. A one clears the trim bit that was just set. A range is at an end when its trim is 0 after a one or 31 after a zero. The kept range is the one whose trim lies nearest 16 among the others, the lower one on a tie. When all four are at an end, the bench leaves range 0 at trim 16, as the logic does, and prints `calibration_failed = 1`.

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

Each bisection starts from a bracket of ±4 mV (trimmed) or ±16 mV (untrimmed) and widens it until the step lies inside. It ends at 0.25 mV and prints the midpoint. An offset that no bracket up to 0.5 V holds is not printed, so its row fails.

## Time step

The transient runs with KLU, device bypass and a 10 ps largest step. With the first-cut sub-lane at tt (sample 1, transistors), the boundary at trim 16 came out at −8.06 mV with a 20 ps step, −5.94 mV with 10 ps and −6.06 mV with 5 ps. A 20 ps step also moved the trim that the search found by one code.

A sample costs about 110 conversions. At 3.5 to 4.4 CPU-s a conversion on a loaded machine that is 400 to 480 CPU-s. The ping-pong banks take about half of it.
