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

| Deck | Corner | CPU-s | peak GB |
|---|---|---|---|
| seven lines side by side, 10 ps, 11.5 ns | tt_27C_1v80 | stopped unfinished after 150 | 4.9 |
| seven lines, operating point alone | ss_125C_1v71 | 44 | 4.7 |
| one line a run, 10 ps, stops of 10 and 12.5 ns (plain ngspice) | tt_27C_1v80 | 263 | 0.69 |
| the same | ss_125C_1v71 | 239 | 0.69 |
| one line a run, 20 ps, 12 ns | tt_27C_1v80 | 174 | 0.69 |
| the same | ss_125C_1v71 | 166 | 0.69 |
| the same | ff_n40C_1v89 | 177 | 0.69 |
| one line a run, 20 ps, stops of 10 and 12.5 ns (kept) | tt_27C_1v80 | 165 | 0.69 |
| the same | ss_125C_1v71 | 153 | 0.69 |
| the same | ff_n40C_1v89 | 185 | 0.69 |

The load of the machine moves these times by 10 % or more, as the ff runs show. Reading the third edge instead of the fourth would save about 10 % more and dropping codes 1 and 33 about 30 %. Neither was run, because the third edge at ss and code 63 is still 5 ps from the settled one and the two codes carry the first single and the first double cell's steps.

## Figures at 10 and 20 ps

The same one-line deck at 10 ps (plain ngspice on the deck that signoff writes) and at 20 ps (`signoff sim`), 21 December 2026, schematic.

| Figure | tt 10 ps | tt 20 ps | ss 10 ps | ss 20 ps | ff 10 ps | ff 20 ps |
|---|---|---|---|---|---|---|
| delay at code 0 (ps) | 1722.1 | 1735.0 | 2424.9 | 2432.2 | 1299.4 | 1317.3 |
| delay at code 63 (ps) | 3540.4 | 3544.8 | 6334.1 | 6340.7 | 2488.7 | 2495.3 |
| range_ui | 2.909 | 2.896 | 6.255 | 6.254 | 1.903 | 1.885 |
| step_ui, 0 to 1 | 0.0359 | 0.0345 | 0.0495 | 0.0502 | 0.0276 | 0.0287 |
| step_ui, 31 to 32 | 0.0362 | 0.0360 | 0.0532 | 0.0527 | 0.0238 | 0.0242 |
| step_ui, 32 to 33 | 0.0400 | 0.0384 | 0.0544 | 0.0545 | 0.0290 | 0.0257 |
| step_ui, 62 to 63 | 0.0492 | 0.0492 | 0.0114 | 0.0143 | 0.0336 | 0.0332 |
| mean_step_ui, 1 to 31 | 0.0427 | 0.0424 | 0.0656 | 0.0654 | 0.0283 | 0.0280 |
| mean_step_ui, 33 to 62 | 0.0506 | 0.0505 | 0.1420 | 0.1421 | 0.0324 | 0.0322 |
| duty_pct, lowest | 49.44 | 49.49 | 48.73 | 48.81 | 50.07 | 50.09 |
| duty_pct, highest | 50.00 | 50.13 | 63.49 | 63.18 | 50.53 | 50.43 |
| energy_pj_per_cycle | 1.209 | 1.213 | 1.206 | 1.207 | 1.217 | 1.216 |

- The 20 ps step lengthens the short delays at code 0 by 7 to 18 ps and so reads the range 0.013 UI (tt) and 0.018 UI (ff) short. At ff that is a fifth of the range row's 0.085 UI margin, and it errs on the safe side.
- The steps move by 0.0034 UI or less and the duty cycle by 0.32 % or less, against margins of 0.045 UI and 1.5 % where the rows are met.
