# Logic: a delay code that stops the logic's own clock

## What failed

clk_word and clk_capture come from `word_divider`, behind `clk_delay`, and the phase sweep moves that delay over all 64 codes. Where a code makes the line lose the clock, the sequencer, its time-outs and the delay code stop together. Nothing in the logic can then move the code back, and the status shows no fault until an outside reset. Neither the model nor the lane could show it, because the lane loads its settings with training bypassed.

We reproduced it on the RTL with the `clock_stop` case of the `logic` bench (Icarus, nominal synthetic front end), in which the testbench stops clk_word at any code above 40. With the watchdog kept from arming, the sweep stepped to code 41 and stayed there. After the case's 12,000 words the state still read 2 (phase sweep), status 0x08a, with no flag, no lock and no mission.

## Fix

- `reference_divider` divides the receive buffer's 800 MHz output by eight, ahead of `clk_delay`, and the logic takes it as clk_reference (100 MHz). It is three true single-phase divide-by-two stages behind a minimum inverter, 37 MOS in all.
- `clock_watchdog` counts reference cycles between clk_word heartbeats. After 32 quiet cycles it walks the delay output back to the last code on which clk_word ran for 16 words, sets status bit 8 and hands the code back to the word domain once clk_word runs again. The phase sweep ends there and training goes on to mission.
- The sweep's highest code is register 0x25 (63 at reset).

With the fix, the same case stopped clk_word once, at code 41, for 36 words. It restarted at code 40 and ended in mission with lock, no PRBS error in 128 words and status 0x14c (bit 8 set), after 4,663 training words and 13.9 CPU-s.

## Reference divider on transistors

We ran a scratch deck of the forwarded clock (80 Ω source, `rx_pad`, `clk_rx_buffer` loaded by `clk_delay`) with `reference_divider` into 15 fF, for 80 ns at each corner below (2026-12-21, schematic). The output's period was taken over four periods after its second rising edge.

| Corner | First rising edge | Period | High time | Divider supply |
|---|---|---|---|---|
| tt_27C_1v80 | 7.39 ns | 10.000 ns | 4.95 ns | 57.5 µW |
| ss_125C_1v71 | 7.65 ns | 10.000 ns | 4.95 ns | 53.4 µW |
| ff_n40C_1v89 | 7.21 ns | 10.001 ns | 4.95 ns | 62.4 µW |
| ss_n40C_1v71 | 5.29 ns | 10.000 ns | 4.92 ns | 50.5 µW |

The clock starts at 1 ns, and every corner divides by eight from the first periods on. At 1.6 Gb/s, 57.5 µW is 0.036 pJ/bit at tt. The watchdog needs neither the duty cycle nor the phase, only the count.

## Lane with the divider

The lane bench at tt_27C_1v80 (signoff sim, 2026-12-21, schematic, trained on the model) ran with `reference_divider` in the receiver and clk_reference into the co-simulated logic. It compared 128 bits with no error over 180.9 UI, with 5.98 pJ/bit in the receiver, 2.24 pJ/bit in the victim's and the forwarded clock's drivers together and an eye height 0.78 % under the model's. The deck had 21,556 equations, and the run took 12,662 time points (70 a UI, as before) and 48,966 iterations. It used 1,138 CPU-s and 2.98 GB on a machine with a load average near 8 on eight cores. The watchdog never armed in that run, because clk_word runs for fewer than the 16 words that make a code good.

The model bench's clock decks drive `clk_delay` from `clk_rx_buffer` without the divider's input inverter, about 2 fF less on the buffer's output than in the receiver.
