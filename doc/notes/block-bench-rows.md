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

| Row | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status |
|---|---|---|---|---|
| pads_swing (mV) | 297.2 | 275.2 | 318.6 | met |
| pads_termination (Ω) | 99.9 | 115.7 | 85.7 | met |
| clk_buffer_duty (%) | 50.20 | 50.25 | 50.45 | met |
| clk_buffer_duty_divider (%) | 49.67 | 49.26 | 50.51 | met |
| clk_delay_range (UI) | 2.896 | 6.254 | 1.885 | met |
| clk_delay_step (UI) | 0.034 to 0.049 | 0.014 to 0.055 | 0.024 to 0.033 | met |
| clk_delay_mean_step (UI) | 0.042, 0.051 | 0.065, 0.142 | 0.028, 0.032 | missed at ss |
| clk_delay_duty (%) | 49.49 to 50.13 | 48.81 to 63.18 | 50.09 to 50.43 | missed at ss |
| clock_chain_reset_state | 0 | 0 | 0 | met |
| clock_chain_bank_order | 0 | 0 | 0 | met |
| clock_chain_phase_spacing (UI) | 0.0116 | 0.0420 | 0.0283 | missed at ss with the bench's source |
| clock_chain_duty (%) | 49.60 | 48.60 | 50.76 | met with the bench's source |
| pingpong_capture | 0 | 0 | 0 | met |

| Bench | CPU-s tt | CPU-s ss | CPU-s ff | peak GB |
|---|---|---|---|---|
| pads | 11 | 12 | 12 | 0.10 |
| clk_buffer | 42 | 40 | 42 | 0.72 |
| clk_delay | 165 | 153 | 185 | 0.69 |
| clock_chain | 170 | 163 | 187 | 1.06 |
| pingpong | 75 | 86 | 74 | 0.32 |

The clock_chain figures hold for that bench's symmetric clock source at rx_pad. With the clock through tx_driver and the interposer's clock line, as in the product, the phase spacing fails the 0.04 UI row at ff_n40C_1v89 (note on the clock chain's forwarded clock).

The clk_delay and clock_chain decks changed with these rows (notes on the clk_delay bench's cost and on the clock chain's forwarded clock). The others kept their circuits and stimuli and only gained the count of failed measures; pingpong now takes clock to output only from outputs that reached their bit.

## Failing rows

- clk_delay_mean_step at ss: the mean step over codes 33 to 62 is 0.142 UI, so at least one step there is above the 0.1 UI budget (review case C9). The step from 62 to 63 is only 0.014 UI, because the last nodes no longer settle within a half period.
- clk_delay_duty at ss: the line stretches the high time to 58.6 % at code 62 and 63.2 % at code 63 (review case C8, note on the switched loads).
- clock_chain_phase_spacing at ss: 0.042 UI at code 32, from the clock path's duty cycle and the divider's own skew (note on the clock chain's forwarded clock).

All three stay unmet at ss until the clock path is reworked. The clock_chain bench holds the code at 32, so the phase spacing at other codes, where the line's duty error is larger at ss, is not measured by any row yet.
