# Ping-pong latch: energy of the data inputs

Each TDC output drives one flip-flop in each bank, and both masters are transparent whenever their bank clock is low, so every input transition switches two masters.

## What failed

The first flip-flop had an input inverter ahead of the master pass gate. With inputs that toggled on both sides of every capture, one latch pair took 0.75 pJ per bit of its sub-lane (0.4 Gb/s), against 0.4 pJ/bit for the latches and their capture loads.

## Cause

The input inverter and the master nodes of both banks switch at every input edge, whether or not the bank is written. The test pattern also toggled every bit twice in every window, which is more activity than the TDC produces.

## Fix

- The input inverter is removed. The master pass gate takes d directly and the output inverter is fed from the slave node, so the flip-flop keeps its polarity with two fewer devices.
- The testbench now measures energy over eight windows in which the inputs rest low and rise only for a one, as the TDC outputs do between resets. It then checks set-up and hold of both polarities over eight windows with the inputs resting at the opposite value.
- The four latch pairs take 0.31 pJ per lane bit at tt_27C_1v80 (one pair at 0.4 Gb/s).
