# Time amplifier bench: CPU time

The ta bench feeds each time amplifier as in a sub-lane (VTC threshold inverters on steep ramps, the timing generator's en driver, a TDC as the load) and reads the second conversion window. The rows ta_gain and ta_nonlinearity come from the copies at 10 to 60 ps, and the bench also prints the delay from the later input to the later output and the energy a conversion. The fault ta_nx_pulldown_1x runs the bench again at all three corners, so its cost counts four times in CI.

## Cause

With commit f04b827 the bench took 444 to 552 CPU-s a corner and 2.9 GB in `signoff sim`. It held ten copies, each a time amplifier of 72 MOS loaded by a whole TDC of 238 MOS, 3,240 MOS in all, and ran 5.5 ns at a 2 ps largest step (2,966 time points). The cost is device evaluations, so it scales with copies, devices and time points.

## Attempts

The changes were added one after another at tt_27C_1v80 and run in plain ngspice on the deck that signoff writes, on a machine shared with other jobs. The edge shift is the largest change of any output edge time against the run in the last column, and the gains are those of 10 to 60 ps.

| Run (tt_27C_1v80) | MOS | points | CPU-s | peak MB | gains | edge shift | against |
|---|---|---|---|---|---|---|---|
| f04b827, whole TDC, 5.5 ns, 2 ps (`signoff sim`) | 3,240 | 2,966 | 467 | 2,885 | 4.202 to 4.802 | | |
| TDC front end with stage 1 and arbiter 0 | 1,420 | 2,966 | 163 | 1,243 | 4.202 to 4.802 | 0.002 ps | f04b827 |
| TDC front end alone (start head, stage 0 of both lines) | 1,050 | 2,966 | 102 | 951 | 4.202 to 4.802 | 0.002 ps | f04b827 |
| first window, from a DC point in reset | 1,050 | 1,412 | 39 | 906 | 4.216 to 4.795 | 0.51 ps, 1.9 ps at 100 ps | f04b827 |
| eight copies (10 to 60, 100 and −20 ps) | 840 | 2,948 | 93 | 764 | 4.206 to 4.802 | 0.04 ps | f04b827 |
| eight copies, 5 ps largest step | 840 | 1,301 | 50 | 726 | 4.206 to 4.795 | 0.44 ps | eight copies |
| eight copies, 10 ps largest step | 840 | 772 | 33 | 714 | 4.196 to 4.774 | 2.9 ps | eight copies |
| eight copies, shorter first window, 2 ps | 840 | 2,238 | 69 | 748 | 4.206 to 4.802 | 0.01 ps | eight copies |
| eight copies, shorter first window, 3 ps | 840 | 1,533 | 43 | 732 | 4.208 to 4.800 | 0.09 ps | the same at 2 ps |

- **Load.** The amplifier's outputs drive only the TDC's start head and stop stage 0. The stages behind reach the outputs through two gate capacitances in series, and no output edge moved by more than 0.002 ps when they were left out, so every copy now carries the head and stage 0 of both lines from the TDC's own cells, with the T_0 load and the reset buffer. The energy a conversion moved from 0.8467 to 0.8466 pJ.
- **Copies.** The 0 and 80 ps copies were printed only. The 100 ps copy stays, because it shows the end of the linear range (its gain falls to 4.74 at ff), and so does −20 ps for the sign. The energy averaged over the eight copies is 0.8464 pJ against 0.8467 pJ over ten.
- **First window.** Reset leaves start1 still recovering when the next window opens (1.65 V at tt against 1.8 V at the DC point), so in a run that measures the first window from a DC point in reset the output edges are off by up to 0.5 ps over 10 to 60 ps and 1.9 ps at 100 ps. It was not kept. The run now starts with en high, 100 ps before the first ramp edge, which skips the 0.8 ns in which the circuit only holds its DC point. The second window then equals that of the 5.5 ns run to 0.01 ps. The energy is integrated over one period from en falling in the first window to en falling in the second, which gave the same figure as the old window to 0.0001 pJ, so the run ends at 4.175 ns.
- **Step.** At 5 and 10 ps the output edges moved by 0.4 and 2 to 3 ps. At 3 ps they moved by 0.09 ps or less against 2 ps, and the bench keeps 3 ps.

## Result

The bench was then run with `signoff sim` at each corner, with the deck of f04b827 before and the new deck after, one run at a time on the shared machine (20 December 2026). CPU time is user and system time of the whole command, and memory the peak resident size. An earlier ff run of the same new deck took 55 CPU-s, which shows how much the load of the machine moves these figures.

| Corner | CPU-s before | CPU-s after | peak MB before | peak MB after |
|---|---|---|---|---|
| tt_27C_1v80 | 467 | 54 | 2,885 | 732 |
| ss_125C_1v71 | 444 | 49 | 2,885 | 732 |
| ff_n40C_1v89 | 552 | 44 | 2,885 | 732 |

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| gain at 10 ps | 4.202 | 4.208 | 4.699 | 4.698 | 3.832 | 3.839 |
| gain at 20 ps | 4.291 | 4.293 | 4.801 | 4.798 | 3.965 | 3.968 |
| gain at 30 ps | 4.283 | 4.284 | 4.752 | 4.750 | 4.190 | 4.190 |
| gain at 40 ps | 4.316 | 4.315 | 4.646 | 4.644 | 4.599 | 4.599 |
| gain at 50 ps | 4.471 | 4.469 | 4.540 | 4.539 | 5.017 | 5.015 |
| gain at 60 ps | 4.802 | 4.800 | 4.470 | 4.469 | 5.250 | 5.249 |
| fit gain | 4.822 | 4.819 | 4.406 | 4.406 | 5.589 | 5.587 |
| nonlinearity (%) | 4.38 | 4.38 | 1.79 | 1.77 | 4.53 | 4.53 |
| delay (ps) | 574.9 | 574.9 | 635.3 | 635.4 | 533.0 | 533.1 |
| energy a conversion (pJ) | 0.8467 | 0.8465 | 0.7948 | 0.7948 | 0.9253 | 0.9249 |
| output at 100 ps (ps) | 552.33 | 552.38 | 535.50 | 535.51 | 474.46 | 474.50 |
| output at −20 ps (ps) | −81.18 | −81.15 | −81.70 | −81.68 | −80.80 | −80.70 |

No output edge moved by more than 0.10 ps (tt), 0.07 ps (ss) or 0.10 ps (ff) against the old deck. The 0 and 80 ps copies, now left out, gave −0.18 and 434.1 ps at tt, 0.40 and 372.0 ps at ss, and −0.31 and 419.5 ps at ff.

## Fault

A copy of the project with tests/faults/ta_nx_pulldown_1x.patch applied and the new deck gave these gains in `signoff sim`, so ta_gain fails at every corner as before.

| Corner | gains, 10 to 60 ps | nonlinearity (%) | CPU-s |
|---|---|---|---|
| tt_27C_1v80 | 2.61 to 2.86 | 0.96 | 39 |
| ss_125C_1v71 | 2.76 to 3.06 | 2.29 | 40 |
| ff_n40C_1v89 | 2.53 to 3.14 | 6.96 | 45 |

The whole fault check of `signoff run` was not run.
