# Timing generator: bank clock delay

A conversion must end at least 50 ps before the bank clock that takes its code. The last arbiter decision comes latest for an input just past the balance of stage 6, where the arbiter starts from near balance after the stop edge has crossed all seven fast stages.

## What failed

In the first cut the bank clocks rose two gates after the conversion window closed, 1.99 ns after the sampling edge at ss_125C_1v71 (clock chain bench, schematic). The conversion bench put the last decision at 2.01 ns at that corner, so a stage near balance could be taken unresolved, or cleared by the reset during its decision.

## Cause

The window is three UI long, and the bank clock followed its end with no allowance for the conversion's own spread. At ss the Vernier lines, the arbiter's regeneration and the slower VTC together take longer than the window, although they stay inside the 2.1 ns that the specification allows.

## Fix

- The bank clocks now follow the window's end through four inverters (en_n to en_nd), which adds about 150 ps at tt and scales with the conversion over corners.
- rst still rises from the loaded bank clocks, so the hold margin of the banks is unchanged.
- rst falls three inverters after the next window opens, which keeps the reset pulse wide. The start and stop edges of the next conversion reach the TDC only after the VTC and the time amplifier, several hundred ps after en rises, so the TDC sees no edge before its reset ends.

The codes are not cleared by the window's end before the delayed bank clock: at ff_n40C_1v89 a sub-lane scratch deck showed the first output falling 357 ps after the bank clock.

| Corner | Bank clock after the sampling edge (ps) | Hold, rst after bank clock (ps) | Reset pulse (ps) |
|---|---|---|---|
| tt_27C_1v80 | 2099 | 197 | 410 |

The capture windows of the logic move with the bank clocks. Before any clock-tree latency, the last bank write precedes its clk200 capture edge by at least 1.89 UI at tt and the next write follows it by at least 3.09 UI, so the A banks are stable from about 6.5 to 11.5 UI and the B banks from 10.5 to 15.5 UI. Clock-tree latency only delays the capture edges, and so gains margin on the earlier side.
