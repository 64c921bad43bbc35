# Ping-pong latch: shared bank clock and hold

To cut the lane's simulation cost, the bank flip-flop went from 22 to 12 transistors. The master lost its feedback, because it holds only while the bank clock is high (1 UI). The slave's feedback inverter now also drives the output. The clock inverters moved out of the flip-flop into one pair a bank, so a sub-lane holds 176 transistors instead of 308.

## What failed

The first shared pair used inverters of twice the flip-flop's own size (0.84/1.68 and 1.26/2.52 um). The pingpong testbench then gave 53 capture errors at tt_27C_1v80. Each failing bit took the value that its input had after the bench's 60 ps of hold.

## Cause

Each shared inverter drove seven flip-flops and the bank wiring, a fan-out near five, where the inverters of a single flip-flop had a fan-out near two. The master pass gate closed too late for the 60 ps that the TDC holds its outputs after the bank clock.

## Fix

- The pair is sized for a fan-out of about two: 2.52/5.04 um for the first stage and 2.1/4.2 um for the second.
- clk_a and clk_b now see 7.6 um of gate instead of 8.8 um, so the timing generator's reset still follows the bank clocks as before.
- The pingpong testbench gives no capture error at all three corners, with clock to q of 185 ps at tt_27C_1v80 (218 ps before), 258 ps at ss_125C_1v71 and 141 ps at ff_n40C_1v89. Every output still holds its bit 8 UI after its bank clock.
