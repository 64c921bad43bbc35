# clk_delay bench: one run a code

The clk_delay testbench drives the line at 800 MHz from a two-inverter stand-in of the clock buffer into the divider's 20 fF and reads the fourth rising and falling edges at codes 0, 1, 31, 32, 33, 62 and 63. The line starts settled, because its code latch is transparent while the input is low in the operating point, so the fourth output edge answers the fourth input edge even where the delay is five periods (ss, code 63).

| Figure | Meaning |
|---|---|
| range_ui | delay at code 63 less that at code 0 |
| step_ui | steps at codes 0 to 1, 31 to 32, 32 to 33 and 62 to 63, one value each |
| mean_step_ui | mean step over codes 1 to 31 and 33 to 62, a lower bound of the largest step in each span |
| duty_pct | 50 % plus the line's own change of the high time, one value a code |
| delay_ps_cN | delay at code N |
| energy_pj_per_cycle | supply energy of the line at code 32 over four periods |

The bench does not measure all 63 steps, so step_ui can miss a large step inside a span, which mean_step_ui only bounds from below. A bench over every code, stepping the code while the clock runs, comes with the rework of the line (review cases C9 and C10).

## Cost

The bench held seven copies of the line side by side, ran 11.5 ns at a 10 ps largest step, and printed its steps from separate meas lines a code. At tt_27C_1v80 it had not finished after 150 CPU-s and held 4.9 GB. Each instance of a kit transistor carries its own copy of the model bins, about 0.8 MB, so memory grows with the copies: the operating point of the seven lines alone took 4.7 GB and 44 CPU-s at ss_125C_1v71, and one line runs in 0.69 GB.

- One line, run once for each code. The code pins are driven through 1 kΩ from sources that the control script alters between runs. The copies shared nothing but the ideal clock source, so this moves no figure.
- A 20 ps largest step. At ss_125C_1v71 and code 63 it moved the delay by 7 ps of 6.3 ns and the high time by 5 ps against 10 ps.
- Each run stops once its fourth falling edge is out with 1.2 ns or more to spare at ss: 10 ns for codes 0 to 33 and 12.5 ns for 62 and 63. The energy moved from 6.05 to 11.05 ns to 4.8 to 9.8 ns, four periods after the first edge has left the line at ss.

CPU time is user time of the whole `signoff sim` command on a machine shared with other jobs (load about 9 on 8 cores).

COST

## Figures before and after the step

FIGURES
