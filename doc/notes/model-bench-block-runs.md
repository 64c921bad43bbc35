# Model bench: block runs at a corner

The `model` bench measures the blocks it feeds to the model in its own decks, one ngspice thread each, through the corner's header and netlist. Three of its first choices did not hold, and this note keeps what we found and what replaced them.

## Delay map by stepping the code

We first stepped the delay code on one running line, three periods a code, and took the edges launched after each step. At tt the line takes 1.72 ns at code 0 and 3.53 ns at code 63, so an edge is in flight for up to three periods and a code must hold three to four periods before its edges land on a settled line. The run covered 240 ns of line and cost about 450 CPU-s at tt, and 34 codes still had an edge that saw the next code.

The bench now runs a few lines side by side, each at one code from the operating point (0, 16, 48, 63) plus one that steps from 31 to 32, and follows one rising and one falling input edge through every node. A stage's delay depends on the load cells on its own output and on the two nodes before it, so every code is summed from stages with the same three loads. Where no line has a stage with those loads, the stage takes the line with its own load throughout, plus the difference that the same pair of loads made at inner stages for an edge of the same direction. This costs about 135 CPU-s at tt.

Against the stepped run at tt_27C_1v80 (schematic), the composed map lies within −9 to +4 ps for the rising edge and −13 to −3 ps for the falling edge below code 32, and within −7 to +4 ps above it. Direct lines at codes 15, 16 and 23 differ from the composed map by 0.7 to 6.8 ps. A single boundary difference taken at the line's last node gave an odd-even ripple of about 10 ps, because that node drives the output stage, so only inner stages give differences now.

## Level shift on the reference ramp

lvl_dn loads the reference ramp, as trim does, and we expected it to add a fixed lead. At tt it added 81 ps at zero input and 98 ps at −50 mV (a run with one conversion at each), so the reference ramp's edge does not stay independent of the input. Both shifts are now swept over seven inputs on the whole chain. Each trim code is measured at two inputs, and its added lead is taken as linear in the input (0.027 ps/mV at trim 0, tt).

## TDC thresholds

Conversions spread over a sweep bracket each TDC threshold only as finely as their spacing, about 3 mV. The bench now probes both arbiter inputs of every stage. The arrival margin there is continuous in the lead, and the one decision point of the seven identical arbiters is found from all decisions pooled. Ten unshifted conversions on an 11.3 mV step, off the code grid, keep the pooled margins apart, which brackets that point within 2.5 ps of margin (about 0.5 ps of VTC lead) at tt.
