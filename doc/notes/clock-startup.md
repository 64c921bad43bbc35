# Clock path: start-up from reset

## What failed

The same lane deck at trtol 1, stopped at 45 ns instead of 16 ns, put clk200 and every sampling instant 0.42 ns later with the same delay code. A delay map measured in one start-up of the clock chain therefore need not hold in another.

## Cause

We ran the lane's clock path alone at tt_27C_1v80: the far-end source, `tx_driver`, the interposer and `rx_pad`, then `clk_rx_buffer`, `clk_delay` at code 9, both dividers and four timing generators, with the lane's reset at 8.75 ns. Two start-up effects showed up, both in the circuit and its stimulus, none in the simulator.

- The reset latch of `quad_divider` was open while clk was low and followed rst through minimum devices in about 320 ps. rstl therefore fell 22 ps before the rising clk edge that it gates, so whether that edge was the first divided one was a race. The release moves against the clock with corner, delay code and stimulus (79 and 185 ps ahead of the edge in two other start-ups of the same path), so some start-ups take the next edge, one clock period later.
- The lane's forwarded clock started from a rail at the operating point, but `clk_rx_buffer` is AC-coupled. Its bias took about 40 ns to settle, and meanwhile the buffer's high time fell from 939 to 651 ps. The phases taken from falling clock edges moved by up to 0.5 UI and those from rising edges by about 0.1 UI, well into the compared bits. Holding the clock source at mid-rail instead only reversed the error (high time from 132 to 634 ps), because the driver's output then sits near its high level.

The simulator is not the cause. With no largest step given, ngspice-45 limits the step to the print step (10 ps here), and tstop/50 applies only with `nostepsizelimit`. The clock path alone at trtol 1 and a 10 ps largest step gave the same edges to within 0.1 ps when stopped at 16 and at 45 ns. We did not rerun the original pair of full lanes, so the 0.42 ns itself is not reproduced.

## Fix

- `quad_divider` takes rst through a latch open while clk is high and then the existing latch open while clk is low. rstl can only fall just after a falling clk edge, half a period ahead of the rising edge that it gates. In the same clock path rstl now falls 193 ps after the falling edge and 410 ps before the gated edge, and the first phase edge comes one clock period later. rst also sets both latches directly, so the reset still asserts with the clock stopped. The second latch's pull-up and the rstl inverter were doubled, because the release is now on the timing path.
- The lane bench enables the clock's `tx_driver` with the first bit, from a line parked at VTT, which is the clock's mean. The buffer's high time then goes from 662 to 644 ps over 30 ns.
- The model bench's clock deck runs the same far-end clock, driver enable and reset in its lane path, so the delay map and the lane start alike.

The `clock_chain` bench at tt_27C_1v80 moved as follows (before and after the synchroniser, 150 CPU-s each).

| Figure | Before | After |
|---|---|---|
| reset_state_errors | 0 | 0 |
| phase_spacing_err_ui | 0.0038 | 0.0005 |
| en_spacing_err_ui | 0.0037 | 0.0009 |
| sel_setup_ps | 342.5 | 345.1 |
| hold_margin_ps | 196.7 | 196.7 |
| rst_width_ps | 409.6 | 412.3 |
| bank_after_en_ps | 2099.4 | 2102.0 |
| bank_order_errors | 0 | 0 |
| energy_pj_per_bit | 1.080 | 1.082 |

With the new reset synchroniser the `clock_chain` bench at ss_125C_1v71 and ff_n40C_1v89 (signoff sim, 2026-12-20, schematic) gave 0 reset-state and 0 bank-order errors, phase spacing errors of 0.0052 and 0.0134 UI and hold margins of 257 and 151 ps. Sign-off does not run this bench, since no specification row uses it.
