# clk_delay: switched load cells

The register-set delay is a chain of 34 inverters. The 32 inner nodes carry 63 load cells, two on most nodes, and cell k sits on node k mod 32. A cell is a MIM capacitor of about 3 fF (1.1 um square) behind a transmission gate, enabled by a thermometer code decoded from the six code bits. One code step switches exactly one cell, so the delay grows by one step and an edge in flight moves by at most one step.

We first sized a NAND-based forward-and-return line from the inverter delay table. Its step is two gate delays, about 25 ps each at tt with fan-out 1 to 2, so the step at ss would have been near 100 ps against the 62.5 ps limit. A load cell gives a step of a fraction of a gate delay, and the range is made up by the number of stages.

## Floating bottom plate

The first cell switched the capacitor's bottom plate to ground with an nfet and left it floating when off. At code 0 and tt the first output pulse was 270 ps wide instead of 625 ps.

- Cause: in the operating point every off bottom plate sits at 0 V, also under a node that is high. The first falling edge on such a node pulls the bottom plate below ground until the off nfet conducts, so that edge sees the full capacitor while later edges see almost none.
- Fix: the switch moved to the top plate. An off capacitor is then isolated from the node, and the first edges see the same load as the rest.

## Code register

The code was first retimed by flip-flops on the falling clock edge. In the operating point the flip-flops hold a code of their own, and the real code arrives only with the first falling edge. At ss and code 63 that jump stretched the first pulse and left a wobble of about 40 ps in the pulse widths for several cycles.

- Cause: one latch of a flip-flop is always closed, so the operating point can't load the code.
- Fix: a latch that is transparent while the clock input is low. The operating point (input low) already holds the code, and the line starts settled.

## Duty cycle

With Wp = 2 Wn the stage inverters switch about 100 mV below mid-rail. The first loaded node has slow edges, and the offset took 14 ps off every high pulse at tt and code 63, about 1.1 % of duty cycle, with more at ss.

- Fix: Wp = 1.2 um against Wn = 0.42 um, the current ratio of the sizing tables at mid-rail. The loss at tt and code 63 dropped to 2 ps.

## Duty cycle at ss and high codes (open)

At ss_125C_1v71, where the MIM capacitance is at its high corner, the line fails above about code 50. The output was 52.9 % high at code 55 and 64 % at code 63, from a 50.5 % input, and codes 62 and 63 read 6.3 ns of delay, about 1.5 ns more than the steps below them predict, with 7 ps between them. That delay was a bench fault, not the line: both codes swallow their first pulse at ss, and the bench paired the fourth output rise with the fourth input rise. Paired by counting edges after a flushed run, they read 5084 and 5094 ps (clk_delay bench, 2026-12-21). The duty error is real and stays (63.1 % at code 63 on the settled last pulse).

- Cause: a node with two cells has a time constant near a fifth of the half period at ss. It no longer settles before the next edge, so a longer pulse leaves the node closer to the rail and the following edge later. Every loaded stage then multiplies the pulse-width error instead of passing it on, by about 2.3 for each ten stages at code 63.
- The range at ff_n40C_1v89, with the MIM at its low corner, is 1.90 UI, so smaller cells or stronger stages would break the range before they fix the settling.
- Proposed fix: split the clock into two 400 MHz toggles, one on each clock edge, run each through its own line and recombine them with an XOR. Each line then has a 1.25 ns half period, the energy stays the same because each line switches at half rate, and each output edge comes from one line only.

## Not yet glitch-free

The latch opens while the input is low, but edges far down the line are in flight whenever it opens, and they see the step when it lands. A step still moves such an edge by no more than one step, so no runt forms. A binary carry (31 to 32) can glitch the decoder for a few tens of ps and switch many cells at once. Gray code synchronised inside the block and a retiming latch per cell, clocked by its own node, would close both.
