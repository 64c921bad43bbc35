# Lane: CPU time of the transistor run

The lane row must run in at most 600 CPU-s a corner for at least 127 compared bits. The first lane took 1,300 to 1,660 CPU-s and 3.3 GB at each corner for 272 UI.

## Cause

- The run went on for 272 UI, because the logic decides a bit about 97 UI after it is sent and marks words valid only once its pipeline has filled. Only 144 of those bits were compared.
- The lane held 4,136 MOS in 23,692 equations. Device evaluation took 71 % of the time, at about 15.8 ms a Newton iteration, with 4.3 iterations a time point and 69 time points a UI (the 10 ps largest step sets most of them). A first-lane rerun on this machine, loaded by other jobs, gave 1,473 CPU-s.
- Device bypass saves little. A 72 UI segment took 405 CPU-s with bypass and more than 459 CPU-s without it. Quiet devices therefore cost about as much as switching ones, and the cost follows the MOS count.

## Fix

- The transistor run stops once the last compared bit is in the banks, 51 UI after the logic first marks a word valid. The logic runs again alone on the recorded bank values after ngspice ends (see the lane bench note), which costs about 1 CPU-s. The run now lasts about 180 UI for 128 compared bits.
- The settings load runs on a 40 ps clock and ends by 3.1 ns, so the dividers leave reset at 8.75 ns instead of 12.5 ns.
- The bank flip-flop has 12 transistors instead of 22, with one clock pair a bank (note on the ping-pong latch). A sub-lane holds 176 MOS in its banks instead of 308, and the lane 3,608 MOS. In 48 UI runs at tt_27C_1v80 this cut the CPU time from 291 to about 240 s.

## What is left

In 48 UI runs with one block at a time replaced by its stand-in, `clk_delay` took 34 % of the device evaluation time (13.5 against 8.9 ms an iteration) and 650 MB. Its 63 load cells hold 504 MOS of static enable logic. An equivalent decoder with a pass-gate multiplexer a cell would remove only 62 of them, so we kept the cells as they are. The four TDCs (952 MOS) are the other large block.
