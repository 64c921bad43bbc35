# Model bench: block runs at a corner

The `model` bench measures the blocks it feeds to the model in its own decks, one ngspice thread each, through the corner's header and netlist. Three of its first choices did not hold, and this note keeps what we found and what replaced them.

## Delay map by stepping the code

We first stepped the delay code on one running line, three periods a code, and took the edges launched after each step. At tt the line takes 1.72 ns at code 0 and 3.53 ns at code 63, so an edge is in flight for up to three periods and a code must hold three to four periods before its edges land on a settled line. The run covered 240 ns of line and cost about 450 CPU-s at tt, and 34 codes still had an edge that saw the next code.

The bench now runs a few lines side by side, each at one code from the operating point (0, 16, 48, 63) plus one that steps from 31 to 32, and follows one rising and one falling input edge through every node. A stage's delay depends on the load cells on its own output and on the two nodes before it, so every code is summed from stages with the same three loads. Where no line has a stage with those loads, the stage takes the line with its own load throughout, plus the difference that the same pair of loads made at inner stages for an edge of the same direction. This costs about 135 CPU-s at tt.

Against the stepped run at tt_27C_1v80 (schematic), the composed map lies within −9 to +4 ps for the rising edge and −13 to −3 ps for the falling edge below code 32, and within −7 to +4 ps above it. Direct lines at codes 15, 16 and 23 differ from the composed map by 0.7 to 6.8 ps. A single boundary difference taken at the line's last node gave an odd-even ripple of about 10 ps, because that node drives the output stage, so only inner stages give differences now.

## Level shift on the reference ramp

lvl_dn loads the reference ramp, as trim does, and we expected it to add a fixed lead. At tt it added 81 ps at zero input and 98 ps at −50 mV (a run with one conversion at each), so the reference ramp's edge does not stay independent of the input. Both shifts are now swept over seven inputs on the whole chain. Each trim code is measured at two inputs, and its added lead is taken as linear in the input (0.027 ps/mV at trim 0, tt).

## TDC thresholds

Conversions spread over a sweep bracket each TDC threshold only as finely as their spacing, about 3 mV. The bench now probes both arbiter inputs of every stage. The arrival margin there is continuous in the lead, and the one decision point of the seven identical arbiters is found from all decisions pooled. Twelve unshifted conversions, whose leads are spread from below the first stage to above the last on a step off the stage spacing, keep the pooled margins apart and bring every stage to its threshold even where the VTC's gain is low (ff). At tt this brackets that point within 2.5 to 5 ps of margin, about 0.5 to 1 ps of VTC lead. A stage that no conversion reaches follows the others' straight line.

## Clock lost at the slow corner

At ss_125C_1v71, with the clock from the pad through rx_pad and clk_rx_buffer, the line at code 63 passes one edge and then its last node swings only 0.36 V, and at code 48 its output period stretches to 1.32 to 1.38 ns over the first 10 ns. Codes 0, 16, 31 and 32 are steady. A line whose edges in two successive periods differ by more than 20 ps now counts as losing the clock, codes that no steady line covers continue the mean step of the sixteen codes before them in the printed line figures, and the model samples them on a data transition, so that training's phase sweep sees errors there. The cause sits in clk_delay at the slow corner (review cases C8 and C9) and is not fixed here.

## Cost of the block runs

The conversion and noise runs cost 230 to 404 CPU-s a corner against a budget of 90 CPU-s, and the bench runs three times in CI. At tt the curves (82 conversions of the chain without the TDC's lines) took 112 CPU-s, the level shifts and TDC thresholds (28 conversions of the whole chain) 136 CPU-s and the noise run 18 CPU-s. A whole-chain conversion costs 4.9 CPU-s and one without the TDC's lines 1.4 CPU-s.

| Attempt | tt (CPU-s) | ss (CPU-s) | Effect on the figures |
|---|---|---|---|
| as before | 266 | 301 | |
| level shifts on the chain without the TDC's lines, TDC thresholds from the 12 spread conversions alone (worked from the tt run) | about 221, estimated | | thresholds moved by up to 1.5 ps of lead and their bracket widened from 6.5 to 17 ps |
| device bypass in both conversion runs, noise at 10 points a decade | 177 | 230 | zeros moved by −0.46 to −0.03 mV at tt and −1.12 to −0.99 mV at ss, the threshold bracket went from 6.5 to 6.2 ps (tt) and from 2.0 to 3.8 ps (ss), noise moved by 0.3 % |

The attempt with level shifts on the lighter chain was dropped, because the level-shift conversions carry most of the arbiter margins that place the thresholds. The bench now runs with bypass. Bypass in the curve run alone moved the zeros by up to 0.46 mV (tt) and 0.40 mV (ss) against the same thresholds, and the rest of the shift at ss comes from the thresholds. Every move stays inside the thresholds' own bracket, which is 1 to 2.5 mV of input. The figures come from the block runs alone, at tt_27C_1v80 and ss_125C_1v71 with the kit's corner models and no mismatch, run outside sign-off on the same header and netlist before and after the change. ff has not been run.

The runs still cost twice the budget. The curves need 13 inputs and 6 trim conversions a range, and the thresholds need whole-chain conversions, so a further cut must come from a cheaper conversion rather than from fewer.

The clock deck now runs the lane's own clock path with four conversion chains (note on the model's agreement with the lane). In one deck with the five fixed lines it held 5.3 GB at ff, which five sign-off jobs at once can't hold in 24 GB, so the lane path runs as a deck of its own after the fixed lines, and the bench resamples both runs on the union of their time points. At tt_27C_1v80 (model bench of 2026-12-20, schematic) the fixed lines took 158 CPU-s and the lane path 122 CPU-s in 1.6 GB, and the block runs 494 CPU-s in all. The eye was 255.3 mV and 0.875 UI, as before the split.
