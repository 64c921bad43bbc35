# Word divider: clock-to-output delay

Sub-lane 0 registers clk200 on the rising edge of p1, one UI after the p0 edge that moves clk200. The word divider's delay from p0 to clk200 plus the set-up of that register must therefore stay under 625 ps at the slow corner.

## What failed

The first word divider used minimum devices throughout. clk200 followed p0 by 400 ps at the typical corner, which leaves little set-up once gate delays grow at the slow corner. The bank-order check of the clock chain testbench flagged eight of the 32 bank pulses in the first run. Part of that count came from the check itself, which sampled clk200 only 0.3 UI after the sampling edge, before a slow clk200 could have moved.

## Cause

The reset NOR in the slave of each flip-flop (two series pfets of 0.84 um) drove the feedback logic and a two-stage minimum output buffer into 25 fF. Each stage ran at a fan-out of 5 to 8.

## Fix

- The flip-flop NORs are 0.84/2.52 um, the slave pass gate 0.84 um, and the output buffers 0.84/2.1 and 2.52/6.3 um. The clock inverter on p0 is 0.84/1.68 um, and the quad divider carries the same inverter on p1, p2 and p3 as a dummy load.
- The bank-order check now samples clk200 0.75 UI after the start of each conversion, past the divider delay and ahead of the next p0 edge.
- clk200 and clk100 rising edges now agree within 3.1 to 4.4 ps over the three corners, and the bank order holds at all three.
