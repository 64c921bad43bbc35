# TDC head start

The start line needs a head start of T_0, which is 2.56 LSB (72.5 ps at G = 4.5). Stage 0 of the start line already contributes one LSB over stage 0 of the stop line, so the head element itself must add about 44 ps.

## What failed

We first used a copy of the reset-gated line stage (NAND2 and inverter) as the head element, then a copy at twice the width. Both came out at about 60 ps at tt with the smallest load capacitor, which left T_0 about 7 ps above its target once the LSB was set. A wider gate only added its own input and drain capacitance.

## Cause

The NAND2's stacked pull-down sets most of the delay, and widening both the gate and its self-load leaves the intrinsic delay unchanged.

## Fix

The head element is two plain inverters with a wide output pull-up. It needs no reset input, because stage 0 behind it is gated by rstb and holds the line low. A small MOS load on its output trims T_0 at tt (0.6 um for 70.8 ps at G = 4.4).
