# TDC bench resolution

The TDC bench measures each threshold and the DNL of every inner code. Its figures are only as fine as the leads it tries and as its time step.

## What failed

The first bench swept the lead in 2 ps steps against an LSB of 27.7 ps, so no DNL smaller than about ±0.07 LSB could show, and each output drove an ideal 7 fF capacitor in place of the ping-pong latch.

## Fix

- A sweep from 30 to 370 ps in 10 ps steps covers every corner's thresholds and counts missing codes, bubbles and code reversals.
- Each threshold then lies between two leads of the sweep. Five runs of seven conversions, one aimed at each stage, halve all seven brackets to 0.31 ps, which resolves the DNL to about ±0.006 LSB.
- The outputs drive the ping-pong latch with the sub-lane's wire loads. Its banks are clocked in turn, 1.80 ns into each window, and the post script counts conversions whose bank holds another code than the arbiters gave.

A sweep in 0.5 ps steps across each threshold gave the same thresholds, but took 160 conversions and 7.7 CPU-minutes at tt against 70 conversions for the bisection.

## Time step

The cost is set by the largest time step, because the circuit is idle for most of each window. In scratch runs a 40 ps largest step moved the thresholds by up to 8 ps, and 20 ps with trtol = 1 by up to 1.5 ps. At 10 ps the threshold spacings agreed within 0.8 ps with a bisection at 1 ps, so the bench keeps 10 ps.
