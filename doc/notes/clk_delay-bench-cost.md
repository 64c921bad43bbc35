# clk_delay bench

The clk_delay testbench drives the line at 800 MHz from a two-inverter stand-in of the clock buffer into the divider's 20 fF, one run a code at codes 0, 1, 31, 32, 33, 62 and 63. Each run starts from the operating point, where the code latch is transparent while the input is low, so the line starts on its code. The clock runs a few periods past the line's latency at ss and then stays low until every edge has left the line.

| Codes | Pulses | Stop | Latency at ss_125C_1v71 |
|---|---|---|---|
| 0, 1 | 5 | 9.5 ns | 1.9 to 2.0 periods |
| 31, 32, 33 | 6 | 12 ns | 3.0 periods |
| 62, 63 | 8 | 16 ns | 4.1 periods, first pulse swallowed |

Each stop leaves at least 0.75 ns after the last output fall at ss_125C_1v71 and ss_n40C_1v71. The rising and falling edges are counted on both sides, and the delay is taken from the last input rise to the last output rise.

| Figure | Meaning |
|---|---|
| range_ui | delay at code 63 less that at code 0 |
| step_ui | steps at codes 0 to 1, 31 to 32, 32 to 33 and 62 to 63, one value each |
| mean_step_ui | mean step over codes 1 to 31 and 33 to 62, a lower bound of the largest step in each span |
| duty_pct | 50 % plus the line's own change of the high time on the last pulse, one value a code |
| duty_change_pct | change of that duty from the pulse before, one value a code |
| lost_edges_start | edges launched before the first output edge of their kind that never leave the line, one value a code |
| lost_edges_full | edges launched after it that never leave the line, or extra output edges, one value a code |
| delay_ps_cN | delay at code N |
| energy_pj_per_cycle | supply energy of the line at code 32, over two periods from 4.8 ns |

The bench does not measure all 63 steps, so step_ui can miss a large step inside a span, which mean_step_ui only bounds from below. A bench over every code, stepping the code while the clock runs, comes with the rework of the line (review cases C9 and C10).

## Edges paired by number

The bench first took the delay from the fourth input rise to the fourth output rise and the duty from the fourth pulse, on the grounds that a line that starts settled passes every edge. At ss_125C_1v71 it read 6341 ps at code 63 and 6332 ps at code 62, about a period more than the 5150 and 5104 ps that the model bench found behind clk_rx_buffer, and a mean step of 0.142 UI over codes 33 to 62.

- Cause: at codes 62 and 63 the line swallows its first pulse at ss. A plain ngspice run of 16 periods at ss_125C_1v71 and code 63 (the bench's header and netlist, 20 ps largest step) gave a first output pulse 582 ps wide, output periods of 1133, 1202 and 1245 ps and then 1250 ps, and 15 output pulses for 16 input pulses. Output rise k answers input rise k + 1, so the fourth output rise was 5091 ps after the fifth input rise and 6341 ps after the fourth.
- Fix: edges are counted, not numbered. The number of mid-rail crossings is read from the samples first, and a measure looks only for edges that exist, because sign-off takes a measure that finds nothing as a broken run. Input edges launched before the first output edge of their kind are start-up edges. The outputs are split between start-up and full-line edges halfway between the last start-up launch and the first later one, shifted by the delay. Both counts are printed, and clk_delay_lost_edges holds the full-line count at 0.
- A line that lost only its last pulse could not be told from one with a period less delay and one more pulse lost at start-up. The last pulse sees the same history as the pulses before it, so a line that loses it once full also loses others, which the count catches.

The synthetic tests cover a line with about four periods of latency and a pulse swallowed at start-up, an edge lost after the line is full at codes 0, 32 and 63, a duty error at either end of the codes, a duty still changing, a flat output and a missing input.

## Duty on the last pulse

In the 16-period run at code 63 the high time was 582, 739 and 790 ps on the first three output pulses and 794.7 to 795.1 ps on pulses 4 to 12 (63.2 %). Pulses 13 to 15 leave the line after the input has stopped, and they moved by up to 2.5 ps while the delay moved by the same amount, which is the size of the 20 ps step's own error. The bench reads the last pulse, which is launched two to four periods after the line has filled, and prints its change from the pulse before. That change stays within -0.08 to +0.21 % at every corner run, against 2 % of room in the row, so every duty below is settled.

The duty at ss does not come from the pairing. The fourth pulse read 63.2 % at code 63 and the last pulse 63.05 %. The model bench's 55.7 % at the same code comes from a line behind clk_rx_buffer, whose AC coupling still moves the line's input during its twelve periods, while the stand-in here gives a steady input from the first edge.

## Figures

`signoff sim` of 2026-12-21 (schematic), with the old bench's ss run beside them.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 | ss_125C_1v71, fourth edges |
|---|---|---|---|---|---|
| delay at code 0 (ps) | 1735.2 | 2433.6 | 1318.1 | 2374.0 | 2432.2 |
| delay at code 1 (ps) | 1756.7 | 2463.5 | 1334.8 | 2404.1 | 2463.6 |
| delay at code 31 (ps) | 2552.0 | 3690.3 | 1860.1 | 3661.7 | 3690.0 |
| delay at code 32 (ps) | 2574.3 | 3723.3 | 1875.0 | 3696.0 | 3723.0 |
| delay at code 33 (ps) | 2598.1 | 3757.4 | 1891.3 | 3732.9 | 3757.0 |
| delay at code 62 (ps) | 3514.3 | 5083.6 | 2474.8 | 5103.0 | 6331.8 |
| delay at code 63 (ps) | 3545.1 | 5093.5 | 2495.6 | 5136.8 | 6340.7 |
| range_ui | 2.896 | 4.256 | 1.884 | 4.420 | 6.254 |
| step_ui, 0 to 1 | 0.0343 | 0.0479 | 0.0268 | 0.0481 | 0.0502 |
| step_ui, 31 to 32 | 0.0358 | 0.0527 | 0.0239 | 0.0548 | 0.0527 |
| step_ui, 32 to 33 | 0.0380 | 0.0547 | 0.0260 | 0.0591 | 0.0545 |
| step_ui, 62 to 63 | 0.0493 | 0.0158 | 0.0331 | 0.0540 | 0.0143 |
| mean_step_ui, 1 to 31 | 0.0424 | 0.0654 | 0.0280 | 0.0671 | 0.0654 |
| mean_step_ui, 33 to 62 | 0.0505 | 0.0732 | 0.0322 | 0.0756 | 0.1421 |
| duty_pct, codes 0, 1, 31, 32, 33 | 49.70, 49.87, 49.94, 49.73, 50.14 | 48.78, 49.08, 49.49, 49.06, 50.20 | 50.48, 50.34, 50.19, 50.27, 50.34 | 48.63, 49.06, 49.14, 48.63, 49.58 | 48.81, 49.04, 49.47, 49.04, 50.19 |
| duty_pct, codes 62, 63 | 49.62, 50.13 | 58.62, 63.05 | 50.12, 50.24 | 52.17, 54.68 | 58.60, 63.18 |
| duty_change_pct | -0.08 to +0.21 | -0.05 to +0.10 | 0.00 to +0.13 | -0.05 to +0.09 | |
| lost_edges_start | 0 | 2 at codes 62 and 63 | 0 | 2 at codes 62 and 63 | |
| lost_edges_full | 0 | 0 | 0 | 0 | |
| energy_pj_per_cycle | 1.213 | 1.206 | 1.217 | 1.155 | 1.207 |

- Every row is met at tt_27C_1v80 and ff_n40C_1v89. The range at ff (1.884 UI) keeps 0.084 UI over its limit.
- At ss_125C_1v71 the mean step over codes 33 to 62 is now 0.073 UI and meets its row. The duty row still fails at codes 62 (58.6 %) and 63 (63.1 %), as it does at ss_n40C_1v71 (52.2 % and 54.7 %).
- The model bench found 2429, 3717, 3751, 5104 and 5150 ps at codes 0, 32, 33, 62 and 63 at ss_125C_1v71. This bench reads 5 to 7 ps more at codes 0, 32 and 33, 20 ps less at code 62 and 57 ps less at code 63, where its step from code 62 shrinks to 0.016 UI at ss_125C_1v71 alone. Its steps and mean steps (0.016 to 0.073 UI) stay below the model bench's largest step of 0.086 UI, and its duty (48.8 to 63.1 %) spans more than the model bench's 48.1 to 55.7 %, whose line is driven by clk_rx_buffer.
- Both slow corners swallow one pulse at start-up at codes 62 and 63, and no corner loses an edge once the line is full, as in the model bench.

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
| one line a run, 20 ps, fourth edges, stops of 10 and 12.5 ns | tt_27C_1v80 | 165 | 0.69 |
| the same | ss_125C_1v71 | 153 | 0.69 |
| the same | ff_n40C_1v89 | 185 | 0.69 |
| one line a run, 20 ps, 5 to 8 pulses and a flush, stops of 9.5, 12 and 16 ns (kept) | tt_27C_1v80 | 162 | not measured |
| the same | ss_125C_1v71 | 159, 168 | not measured |
| the same | ff_n40C_1v89 | 185, 192 | not measured |
| the same | ss_n40C_1v71 | 175 | not measured |

The load of the machine moves these times by 10 % or more, as the ff runs show. The kept bench simulates 87 ns of line in all against 75 ns before, because codes 0 and 1 stop earlier while codes 31 to 63 run longer, and its CPU time is that of the bench it replaced within the 10 % that the load moves it. Two runs are listed where the final bench was run again with the same figures. The runs of the kept bench were made two at a time with a load of 9 to 12 on 8 cores. Dropping codes 1 and 33 would save about 30 %, but the two codes carry the first single and the first double cell's steps.

## Figures at 10 and 20 ps

These figures come from the bench that read the fourth edges, before the change above. The same one-line deck at 10 ps (plain ngspice on the deck that signoff writes) and at 20 ps (`signoff sim`), 21 December 2026, schematic.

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
