# TDC decision time

The TDC must settle every q within 850 ps at ss after the later input edge. The worst case is an input just past a threshold of stage 6, where the stop edge has crossed all seven fast stages and the arbiter starts from near balance.

## What failed

The first cut used the reset-gated NAND2 stage in every position of both lines and a minimum NAND mutex. For a lead 0.2 mV (0.38 ps) past the balance of stage 6, q6 settled 815 ps after stop at tt and about 1080 ps at ss. The line took 465 ps at tt (67 ps a stage), and the filter and output buffer took another 180 ps after the latch had split.

## Cause

The stacked pull-down of every NAND2 stage slowed the rising edge, although only stage 0 needs gating to hold a line low while its input is still high. In the arbiter the weak pull-ups (0.42 um) recharged the winning side slowly, and the filter output could only rise once that side was near the rail.

## Fix

- Stages 1 to 7 are skewed inverter pairs. Each has a reset pull-up on its middle node and a reset pull-down on its output, so the whole line still clears at once. A fast stage now takes 52 ps at tt.
- The arbiter's cross-coupled pull-ups are 1 um, the filter pull-up 0.84 um, and the output buffer is skewed for a rising q.

The same case now settles in about 650 ps at tt and 860 ps at ss. The remaining excess at ss comes from a regeneration time constant of about 37 ps there.
