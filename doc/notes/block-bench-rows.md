# Project rows of the clock path, latch and pad benches

Sign-off runs only the benches that some row uses, so the pads, clk_buffer, clk_delay, clock_chain and pingpong benches now carry project rows in `signoff/hebtime_rx.toml` (section "CLOCK PATH, LATCHES AND PADS"). Every row holds at the three locked corners. Each of these benches presets its measures and prints `missing_measures`, and prints no other figure while one is missing, so a row can't pass on a stale value.

## Limits

| Row | Figure | Limit | Reason |
|---|---|---|---|
| pads_swing | pads.swing_mv | 270 to 330 mV | 300 mV pp drawn (500 Ω driver into 100 Ω), ±10 % for the supply's ±5 % and the driver transistors' share of its 500 Ω |
| pads_termination | pads.termination_ohm | 80 to 120 Ω | see below |
| clk_buffer_duty | clk_buffer.duty_pct | 48 to 52 % | duty budget at the divider (architecture, "Clocking and timing") |
| clk_buffer_duty_divider | clk_buffer.duty_pct_divider | 48 to 52 % | the same after clk_delay at code 32 |
| clk_delay_range | clk_delay.range_ui | ≥ 1.8 UI | one UI plus the widest error-free run, binding at ff |
| clk_delay_step | clk_delay.step_ui | 0 to 0.1 UI | step budget, binding at ss, and monotonic |
| clk_delay_mean_step | clk_delay.mean_step_ui | 0 to 0.1 UI | a mean above 0.1 UI means at least one step above it |
| clk_delay_duty | clk_delay.duty_pct | 48 to 52 % | the line's own share of the duty budget, every measured code |
| clock_chain_reset_state | clock_chain.reset_state_errors | 0 | |
| clock_chain_bank_order | clock_chain.bank_order_errors | 0 | sixteen bank pulses |
| clock_chain_phase_spacing | clock_chain.phase_spacing_err_ui | ≤ 0.04 UI | phase spacing budget |
| clock_chain_duty | clock_chain.clk_duty_pct | 48 to 52 % | duty budget at the divider's pin |
| pingpong_capture | pingpong.capture_errors | 0 | |

The termination is one high_po resistor whose heads carry about 59 of its 100 Ω. The kit's corners alone put it at 86.7 Ω (ff) and 112.8 Ω (ss) at 27 °C, and the resistor's drift to −40 and 125 °C gives 85.7 and 115.7 Ω at the locked corners. We hold 80 to 120 Ω, the kit's spread with room for the contacts and metal that the drawn pad will add. A resistor of the wrong length or width (twice the body, half the width) lands at 140 Ω or more and fails.

## Results

Runs of `signoff sim signoff/hebtime_rx.toml BENCH --corner CORNER` of 21 December 2026 on the schematic, decks as committed with this note. CPU time is user time of the whole command on a machine shared with other jobs (load 8 to 9 on 8 cores).

RESULTS

## Failing rows

FAILING
