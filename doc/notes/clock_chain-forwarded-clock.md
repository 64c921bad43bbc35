# Clock chain bench: the forwarded clock through the clock path

The clock_chain testbench runs quad_divider, word_divider and the four timing_gen cells with the receiver's wire loads and the next stages' gate loads. Its clock passes through the receiver's clock path. An 800 MHz source of 540 mV pp behind 80 Ω and a 50 fF bump drives rx_pad, then clk_rx_buffer (5 fF of wire) and clk_delay held at code 32 (8 fF of wire) into the divider's clock pin. The source is symmetric, so the bench's duty and phase spacing figures hold for a clock that reaches the pad 50 % high. Before, the divider took a 50 % pulse through 200 Ω, so the bench's duty-cycle figure measured its own source and the phase spacing saw no duty error at all. Codes other than 32 are left to the clk_delay bench.

| Event | Time |
|---|---|
| clock starts | 1 ns |
| reset released | 8 ns |
| measurement window | 13.1 to 23.1 ns |
| capture windows | from the first clk200 rise after 18.1 ns |
| end of run | 25.7 ns |

- The code latch of clk_delay loads its code in the first low phase of its input, and the edges already in the line then come out with part of the step. At ss_125C_1v71 and code 32 the first clean edge reaches the divider by about 6.3 ns, so the reset is held until 8 ns.
- The window holds four bank pulses of every sub-lane (sixteen in all), three p0 periods for the phase spacing and four periods of the divider's clock, whose duty cycle is the period furthest from 50 %. The energy is taken over one clk100 period, for the dividers and timing generators (energy_pj_per_bit) and for pad, buffer and delay line (path_energy_pj_per_bit).
- Every measure is preset to -1 and counted if it fails. The bench prints missing_measures and no other figure while it is not zero.
- The largest step is 10 ps, as in the lane. At ss_125C_1v71 a 2 ps run of the same deck gave a phase spacing error of 0.04339 UI against 0.04310 UI and a duty cycle of 48.523 % against 48.527 %, for 696 CPU-s against 146 CPU-s (first version of the deck, with the reset released at 9 ns).

## Results

Runs of `signoff sim signoff/hebtime_rx.toml clock_chain` of 21 December 2026 on the schematic, deck as committed with this note. The first column of the old deck is its tt run of the same day (50 % pulse through 200 Ω, 2 ps largest step, 31 ns).

| Figure | old deck, tt | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| reset_state_errors | 0 | 0 | 0 | 0 |
| bank_order_errors (of 32 old, 16 new) | 0 | 0 | 0 | 0 |
| phase_spacing_err_ui | 0.0005 | 0.0116 | 0.0420 | 0.0283 |
| en_spacing_err_ui | 0.0009 | 0.0114 | 0.0405 | 0.0286 |
| clk_duty_pct (divider's pin) | 50.00 (source) | 49.60 | 48.60 | 50.76 |
| p0_duty_pct | 50.07 | 50.07 | 50.95 | 49.83 |
| word_skew_ps | 3.9 | 3.8 | 4.4 | 3.1 |
| hold_margin_ps | 197 | 197 | 257 | 152 |
| rst_width_ps | 412 | 404 | 286 | 461 |
| bank_after_en_ps | 2102 | 2094 | 2187 | 2024 |
| capture_before_ui | 1.89 | 1.89 | 1.80 | 1.93 |
| capture_after_ui | 3.09 | 3.08 | 3.13 | 3.08 |
| energy_pj_per_bit (dividers and timing generators) | 1.08 | 1.08 | 1.00 | 1.17 |
| path_energy_pj_per_bit (pad, buffer, delay line) | | 0.68 | 0.67 | 0.70 |
| CPU-s of `signoff sim` | 155 | 170 | 163 | 187 |
| peak GB | 0.58 | 1.06 | 1.06 | 1.06 |

The machine was shared with other jobs (load 8 to 9 on 8 cores) for every run but the old deck's, which started on an idle machine. Run beside the new deck's runs, the old deck took 157 CPU-s at tt, so the new deck costs about a tenth more while it carries 836 more transistors (clk_delay and the buffer).

- Moving the window 3 ns earlier moved the divider's duty cycle at tt from 49.66 to 49.60 % and the phase spacing error from 0.0103 to 0.0116 UI, so the AC-coupled buffer is still settling by a few hundredths of a percent when the window opens.
- At ss a bank is written out of turn at 11.6 ns, just after the reset release, so the capture windows are searched from the first clk200 rise after 18.1 ns. From 15.6 ns, capture_after_ui read 1.15 UI at ss.

## Phase spacing at ss (open)

At ss_125C_1v71 the four phases are up to 0.042 UI off their 1 UI spacing, against the 0.04 UI of the architecture's budget, so `clock_chain_phase_spacing` fails there. The spacings alternate short and long (601, 649, 600 and 651 ps, reset released at 9 ns).

- Cause: quad_divider takes p0 and p2 from the rising edge of its clock and p1 and p3 from the falling edge, so p0 to p1 is the high time of the delayed clock. That clock is 48.5 % high at ss (607 ps of 1250 ps), 18 ps short. The divider's own rise and fall paths add about 8 ps, which also shows in p0's duty cycle of 50.95 %.
- The clk_buffer bench gives 50.25 % after clk_rx_buffer and 49.26 % after clk_delay at code 32 into 20 fF at the same corner. The real divider pin and its wire take another 0.7 %.
- The model bench saw the same below code 33 at ss (47.9 to 48.9 % duty and a spacing error of 0.052 UI, `clk_delay_ss`).
- Not fixed here, because the circuits are unchanged. A duty-cycle corrector ahead of the divider or the half-rate pair of lines proposed for clk_delay (review case C8) would remove both parts.

## Phase spacing from the far-end driver (open)

In the product and in the lane the clock comes from a far-end tx_driver over the interposer's clock line, and it reaches the pad with a duty error of its own, which the divider turns into phase error as it does the delay line's. A scratch deck of that path (tx_driver, the clock line with its bumps, rx_pad, the clock path at code 32, the dividers and the four timing generators, not committed) fails the 0.04 UI row at ff_n40C_1v89, where this bench meets it.

- No row measures the clock path from tx_driver yet, so sign-off judges the phase spacing on the symmetric source alone.
- The fix is the same duty correction ahead of the divider (review case C8), which must then be checked with the far-end driver as the source.
