# Timing generator: TDC reset delay

The TDC reset of each sub-lane must rise at least 60 ps after its bank clock at every corner, so that the bank flip-flops take the codes before the TDC clears them. It must also fall by the next sampling edge, one UI after the window end.

## What failed

The first cut delayed rst from the bank clocks through a NOR, two inverters with 0.3 um gates, a second NOR and a two-stage buffer built from minimum devices. At the typical corner rst rose 390 ps after clk_a, which left the TDC only 400 ps of reset in the fourth UI. The slow corner would have cut that further, and the long gates bought nothing that the fast corner needed.

## Cause

We sized the delay for the fast corner without looking at what the load alone gives. The 30 fF TDC reset load behind minimum inverters was already a slow stage, and the long-gate inverters doubled the delay on top of it.

## Fix

- rst is now NOR(en, NOR(clk_a, clk_b)) followed by a two-stage buffer sized for the load (0.84/2.1 and 2.52/6.3 um).
- The delay still starts from the loaded clk_a and clk_b nets, so a heavier bank load delays rst with it.
- The clock chain testbench gives 152 ps of hold margin at ff_n40C_1v89, 197 ps at tt_27C_1v80 and 258 ps at ss_125C_1v71, with rst high for at least 454 ps.
