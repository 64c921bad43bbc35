# Lane: CPU time of the transistor run

The lane row must run in at most 600 CPU-s a corner for at least 127 compared bits. The first lane took 1,300 to 1,660 CPU-s and 3.3 GB at each corner for 272 UI.

## Cause

- The run went on for 272 UI, because the logic decides a bit about 97 UI after it is sent and marks words valid only once its pipeline has filled. Only 144 of those bits were compared.
- The lane held 4,136 MOS in 23,692 equations. Device evaluation took 71 % of the time, at about 15.8 ms a Newton iteration, with 4.3 iterations a time point and 69 time points a UI (the 10 ps largest step sets most of them). A first-lane rerun on this machine, loaded by other jobs, gave 1,473 CPU-s.
- Device bypass saves little at the default tolerances. A 72 UI segment took 405 CPU-s with bypass and more than 459 CPU-s without it.

## Fix

- The transistor run stops once the last compared bit is in the banks, 51 UI after the logic first marks a word valid. The logic runs again alone on the recorded bank values after ngspice ends (see the lane bench note), which costs about 1 CPU-s. The run now lasts about 180 UI for 128 compared bits.
- The settings load runs on a 40 ps clock and ends by 3.1 ns, so the dividers leave reset at 8.75 ns instead of 12.5 ns.
- The bank flip-flop has 12 transistors instead of 22, with one clock pair a bank (note on the ping-pong latch). A sub-lane holds 176 MOS in its banks instead of 308, and the lane 3,608 MOS. In 48 UI runs at tt_27C_1v80 this cut the CPU time from 291 to about 240 s.
- The node and current tolerances (vntol, abstol) are 1 mV and 1 nA instead of 1 uV and 1 pA, so quiet devices are bypassed. The largest time step stays at 10 ps. The next section gives the runs behind this.

## Time step and tolerances

With those fixes the last clean-clone signoff run took 934 (tt_27C_1v80), 870 (ss_125C_1v71) and 983 CPU-s (ff_n40C_1v89) at the 10 ps step. A 48 UI run at tt_27C_1v80 with the settings of `tests/cases/lane_config.txt` showed where the time goes:

- 82 % of the steps sat at the 10 ps limit, at 69 time points a UI from the first UI on. The limit, not the truncation error, sets the step count.
- There were 4.2 Newton iterations a point. Loading the devices took 70 % of the CPU time (17.9 ms an iteration), factoring 12 % and expanding the netlist about 20 s. Each MOS of the kit's models expands into its own model card with three internal body nodes (rbodymod 1), so the deck has 621,555 lines and 21,278 equations.
- With the logic replaced by fixed sources at the same settings, the run took 13,668 iterations instead of 13,807. The co-simulated logic costs about 1 %, so a lighter in-run logic would gain nothing.

We then changed one setting at a time in the same 48 UI run. The machine carried about ten runnable jobs on eight cores throughout, so the CPU times compare with each other but are about 40 % above those of the 240 s run above.

| Run (48 UI, tt_27C_1v80) | CPU-s | accepted points | rejected | iterations |
|---|---|---|---|---|
| 10 ps, default tolerances | 349 | 3,321 | 28 | 13,807 |
| 10 ps, abstol 0.1 nA | 339 | 3,321 | 28 | 13,766 |
| 10 ps, Gear order 2 | 348 | 3,380 | 50 | 14,132 |
| 10 ps, reltol 0.002 | 323 | 3,304 | 0 | 13,479 |
| 15 ps | 270 | 2,382 | 63 | 10,907 |
| 15 ps, vntol 0.1 mV, abstol 0.1 nA | 242 | 2,383 | 63 | 10,401 |
| 15 ps, vntol 1 mV, abstol 1 nA | 222 | 2,385 | 61 | 9,666 |
| 15 ps, vntol 0.1 mV, abstol 0.1 nA, reltol 0.002 | 223 | 2,304 | 10 | 9,793 |
| 17.5 ps, vntol 1 mV, abstol 1 nA | 207 | 2,151 | 106 | 9,133 |
| 20 ps | 242 | 1,993 | 190 | 10,045 |
| 20 ps, vntol 1 mV, abstol 1 nA | 198 | 1,996 | 199 | 9,056 |

- The looser vntol and abstol let quiet devices be bypassed after the first iteration of each point, which cut the load time per iteration from 16.7 to 15.5 ms at 15 ps. Against the default tolerances at 15 ps they moved clk200 and the sampling instants of sub-lane 0 by at most 0.65 ps and pad less vref at the sampling instants by at most 0.5 mV, and changed no bank code except in the first conversions after reset (12.9 ns). A looser reltol moved the instants by up to 2 ps and was not kept.
- Gear integration gave more points and iterations. In a 40 UI run with stand-ins for the VTC, time amplifier, TDC and ping-pong latch, Gear order 3 at 10 ps put clk200 9 ps away from trapezoidal integration at 5 ps, against 3 ps for trapezoidal at 10 ps, so a higher order buys no larger step.
- Above 15 ps the truncation error starts to reject points, and at 20 ps a tenth of the points were rejected for 4 % less CPU time than at 17.5 ps.

The full lane at a 15 ps step on the same loaded machine took 748 CPU-s at tt_27C_1v80 (178.9 UI, 0 errors in 128 bits) and 724 CPU-s at ss_125C_1v71 (185.0 UI, 0 errors), both trained on the model. The 48 UI runs put 15 ps at 0.66 and 17.5 ps at 0.62 of the 10 ps cost under equal load.

The signoff lane bench of 2026-12-20 at 17.5 ps with the looser tolerances, on the same loaded machine, gave:

| Corner (17.5 ps, trained on the model) | cpu_s | UI | bit errors | time points | iterations |
|---|---|---|---|---|---|
| tt_27C_1v80 | 705 | 178.9 | 0 of 128 | 8,048 (398 rejected) | 36,045 |
| ss_125C_1v71 | 665 | 185.0 | 0 of 128 | 8,057 (93 rejected) | 32,820 |
| ff_n40C_1v89 | 982 | 179.9 | 0 of 128 | 8,700 (1,114 rejected) | 48,156 |

Every other lane row held (63, 61 and 64 aggressor transitions, and 5.95, 5.42 and 6.85 pJ/bit in the receiver at tt, ss and ff). The eye height error against the model stayed where it was at 15 ps (32.6 % at tt, 51.2 % at ss), and was 26.5 % at ff. At ff the edges are fast enough that the truncation error rejects one point in nine at 17.5 ps, and the iterations a point rise to 4.9, so the step gains least where the run costs most. The same 48 UI run at ff_n40C_1v89 with that corner's trained settings confirmed it:

| Run (48 UI, ff_n40C_1v89) | CPU-s | accepted points | rejected | iterations |
|---|---|---|---|---|
| 10 ps, default tolerances | 365 | 3,486 | 57 | 15,947 |
| 15 ps, vntol 1 mV, abstol 1 nA | 290 | 2,587 | 154 | 12,331 |
| 17.5 ps, vntol 1 mV, abstol 1 nA | 289 | 2,435 | 249 | 12,259 |

The step check at 17.5 against 8.75 ps kept every code and moved the sampling instants by 10.0 ps (lane bench note).

These figures still miss 600 CPU-s. The machine carried about ten jobs on eight cores during these runs, so they are not comparable with the clean-clone figures. Scaled by the ratio of the 48 UI runs at tt under equal load (0.62 of the 10 ps cost), the clean-clone figures would become about 580 (tt) and 540 CPU-s (ss), which leaves little margin, and ff stays out of reach at 0.79 of the 10 ps cost (982 CPU-s here, about 780 CPU-s scaled from the clean-clone 983). We count three attempts at the row: the shorter run with the logic replayed (934 to 983 CPU-s), the 15 ps step with looser tolerances (748 and 724 CPU-s at tt and ss) and the 17.5 ps step (705, 665 and 982 CPU-s). A larger step buys little, since at 20 ps the truncation error rejects a tenth of the points, and it would move the clock tree further (12 ps between 20 and 10 ps). What remains is the device count, and at ff the truncation error, which sets the step there whatever the limit.

We kept the 10 ps step and took only the looser tolerances. The 17.5 ps step would meet 600 CPU-s at tt and ss at best and never at ff, and it triples the step check's shift of the sampling instants (10.0 against 3.3 ps), so it trades the lane's timing accuracy for a row that stays unmet. In the 48 UI runs the tolerances alone cut the iterations by 11 % and the load time of each by 7 % at 15 ps, so we expect about 0.82 of the 10 ps cost, near 770 CPU-s at tt. The clean-clone figures at this setting are in the README.

## What is left

In 48 UI runs with one block at a time replaced by its stand-in, `clk_delay` took 34 % of the device evaluation time (13.5 against 8.9 ms an iteration) and 650 MB. Its 63 load cells hold 504 MOS of static enable logic. An equivalent decoder with a pass-gate multiplexer a cell would remove only 62 of them, so we kept the cells as they are. The four TDCs (952 MOS) are the other large block.
