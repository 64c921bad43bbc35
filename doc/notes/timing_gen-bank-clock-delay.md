# Timing generator: bank clock delay

A conversion must end at least 50 ps before the bank clock that takes its code. The last arbiter decision comes latest for an input just past the balance of stage 6, where the arbiter starts from near balance after the stop edge has crossed all seven fast stages. The bank clock follows the end of the three-UI window by a delay (en_n to en_nd), and the TDC reset follows the bank clock.

## Design

- The delay is two replicas of the time amplifier's slow falling stage (timing_gen_slow_fall: the 1X devices with their 0.3 um nfet, the 4X branch with its switch held off, 1 fF of wire), each followed by an inverter. The last inverter is a NOR with en, so en_nd rises through the replicas and falls as soon as the next window opens.
- The bank clocks are en_nd gated by sel_out and its complement, as before.
- rst is the NAND of the two bank-clock NAND outputs, gated by bd2 (en_n through two inverters), and one large inverter. It rises three gates after the bank clock's NAND and falls three gates after the next window opens.
- The pingpong flip-flops close their masters two inverters after clk_a. The TDC clears its outputs at least four gates after rst (rstb, rsti, the stage pull-downs, the arbiter), so the banks have taken the codes first.

## What failed

- In the first cut the bank clocks rose two gates after the window closed, 1.99 ns after the sampling edge at ss_125C_1v71 (clock chain bench). The conversion bench put the last decision at 2.01 ns there.
- Four plain inverters after the window fixed the locked corners (bank clock 2099, 2207 and 2035 ps after the sampling edge at tt, ss and ff, clock chain bench). But inverters are faster at ss_n40C_1v71 than at ss_125C_1v71, while every stage of the conversion is slower there. The crossed-corner runs gave 2143 ps to the bank clock against 2207 ps hot, and 2.213 ns with 11.1 ps of margin in the conversion bench (note "Crossed corners"). Part of that conversion time came from the time amplifier's reset, not from the delay (note "Time amplifier: reset of the first stages").

## Attempts

Delay alternatives in a scratch deck of timing_gen alone (bench phase drivers, pingpong_latch and the en, rst and bank clock wire loads), schematic, 21 Dec 2026. "Bank" is the bank clock after en rises, "rst width" the reset pulse, "rst late" the reset's fall after the next window opens.

| Delay after en_n | ss_n40C_1v71 bank, rst width | ss_125C_1v71 bank, rst width | tt_27C_1v80 bank, rst width | ff_n40C_1v89 bank, rst width | Kept |
|---|---|---|---|---|---|
| four inverters (as it was) | 2178, 322 | 2181, 338 | 2099, 409 | 2046, 464 | no |
| three inverters, slow falling stage, inverter | 2220, 272 | 2204, 321 | 2126, 379 | 2071, 432 | no |
| two inverters, slow falling and slow rising stage | 2500 or more, no reset | | | | no |
| one inverter, slow rising stage, two inverters | 2372, no reset | 2369, no reset | 2228, 318 | 2141, 398 | no |
| two slow falling stages from en_n, old reset | 2243, reset after the next window opens | 2222, 252 | 2143, 331 | 2084, 398 | no |
| the same, reset from the bank clock NANDs | 2257, 322 | 2241, 354 | 2156, 413 | 2092, 467 | no |
| the same, en_nd ended by en (kept) | 2288, 277 | 2270, 314 | 2178, 385 | 2108, 446 | yes |

- A slow rising stage (0.3 um pfet) adds 250 ps or more at ss, far more than the time amplifier's share of the conversion grows, and it pushed the reset past the next window.
- The old reset rose four gates after the loaded bank clocks (273 ps at ss_n40C_1v71), so any added delay pushed the whole reset pulse into the next window. It now rises from the NAND outputs, 129 ps after the bank clock there.
- With the replicas on both edges, en_nd fell 0.27 UI later than it rose (bank clock 1.27 UI wide at ss_125C_1v71). The NOR with en ends it with the window's start (0.75 UI).
- The replica stage is 42 ps slower than an inverter at ss_n40C_1v71 and 23 ps at ss_125C_1v71, so the delay now grows in the cold as the conversion does. It cannot follow the whole of the conversion's spread over corners (1.1 to 2.1 ns), because the reset must still fit before the next window.

## Results

Clock chain bench at ss_125C_1v71 (schematic, 21 Dec 2026), before and after:

| Figure | before | after |
|---|---|---|
| bank_after_en_ps | 2207 | 2300 |
| hold_margin_ps (rst after the bank clock) | 257 | 106 |
| rst_width_ps | 308 | 291 |
| bank_clock_width_ui | 0.931 | 0.747 |
| capture_before_ui, capture_after_ui | 1.81, 3.17 | 1.63, 3.35 |
| bank_order_errors | 0 | 0 |

The clock chain bench sampled clk200 for its bank-order check 2.25 UI before the bank clock, which assumed a bank clock about 3 UI after the sampling edge. At 3.68 UI it sampled sub-lane 3's clk200 on its edge and counted 8 errors. It now samples 0.75 UI after the en edge that it already measures.

## Results with the time amplifier's reset fix

The conversion bench was run at 10 ps with the VTC's second cut and the time amplifier's reset fix (note "Conversion bench in steady state", schematic, 21 Dec 2026). The timing generator is unchanged. "Bank clock" is the time plus the margin of the conversion that sets the margin, from the sampling edge.

| Corner | time_ns | margin_ps | bank clock after the sampling edge (ns) |
|---|---|---|---|
| tt_27C_1v80 | 1.636 | 574 | 2.210 |
| ss_125C_1v71 | 2.014 | 295 | 2.309 |
| ff_n40C_1v89 | 1.304 | 830 | 2.134 |
| ss_n40C_1v71 | 2.094 | 234.5 | 2.329 |

- At ss_n40C_1v71 the conversion now ends within 2.1 ns with 234.5 ps to the bank clock, where it took 2.256 ns with 72 ps before the reset fix. Most of the 162 ps came from the time amplifier's first stage, which had not recovered from reset and started each conversion out of its fast mode.
- From ss_125C_1v71 to ss_n40C_1v71 the conversion grows by 80 ps and the bank clock by 20 ps, so the replicas follow a quarter of the conversion's growth in the cold. The smallest margin of the four corners is still 234.5 ps, against the 50 ps of the row, so we did not lengthen the delay, which would take the TDC reset closer to the next window.
