# Threshold adaptation

The thresholds are the means of the ones' and zeros' levels of each history, tracked by sign-sign steps while a level shift brings one polarity inside the codes. Two versions of the tracker failed before the one in the RTL, and the RTL then trained high on the model of the schematic.

## What failed

The first version let all sixteen bits of a word vote and picked each bit's shifted code centre straight out of the 448-bit shift table. Yosys made 31,000 cells of it, against 11,500 for the whole logic before training was added (generic cells after `synth`, no ABC mapping). Halving the voters still left 17,600.

With levels in whole quarter codes, the nominal front end (30 mV post-cursor, two 20 mV neighbours) ended with thresholds up to 3.5 quarter codes off their ideal after 512 words a shift. The tolerance of the `logic` bench is 4.

## Cause

A part-select at a computed offset (`8 * (14r + 7s + k)`) becomes a shifter across the whole table for every access, and there were 64 of them. The level error was the dither of a median tracked in whole steps on codes that are 4 quarter codes apart. Training stops at a random point of that dither.

## Fix

- Each sub-lane selects its range and shift row once with a case statement, and its eight code centres are registered a word behind the shift, which the settle wait covers.
- Four bits vote each word, one per sub-lane, in a group that moves on every word. The threshold module is now 12,800 cells.
- Levels carry two more fraction bits. Steps are a quarter code for the first half of each phase and a sixteenth of a code for the second. The nominal front end then ends within 2.3 quarter codes of the ideal at every history.

## Thresholds two boundaries high on the model

The model bench at tt_27C_1v80 (schematic, before this fix) trained range 1, trim 19 and delay code 9 on every sub-lane, with thresholds of 18 quarter codes after a zero and 21 after a one. Those sit on boundaries 4 and 5 (+11.8 and +24.0 mV), while the midpoints of the one and zero levels lie at −5.2 and +1.1 mV, nearest boundaries 2 and 3. The statistical eye was 225.9 mV against 263.1 mV at the ideal boundaries.

We trained the RTL again with the training harness on that run's saved front end and read the codes it was given.

| Polarity, shift | Level at the sampling instant | Shifted curve at range 1, trim 19 | Codes received |
|---|---|---|---|
| zeros, lvl_dn | −143.9 and −137.5 mV | −97.2 to −57.1 mV | all 4,094 in code 0 |
| ones, lvl_up | +133.4 and +139.8 mV | +50.8 to +136.0 mV | 2,042 in code 6, 2,045 in code 7 |

The front end's lvl_dn moves the boundaries by −66 to −94 mV (measured at range 2 and used at every range), which leaves every zero about 40 mV below the lowest shifted boundary. The tracker took code 0 as half a step beyond that boundary, so every zero level settled at −21 quarter codes where the zeros really sit near −37. That raised every mean by 8 quarter codes, which is the two boundaries. The ones after a one were cut off at the top in the same way, by less.

We ruled out the other suspects on the same front end:

- A shift table computed at trim 19 instead of 16 moves its entries by 1 to 2 quarter codes and leaves every threshold where it was.
- The vote grouping can't matter while every zero reads code 0.
- A Python copy of the tracker gives the RTL's 18 and 21 on this front end, so the arithmetic is as designed.

## Fix for an unreachable polarity

A code at either end only bounds its input, and with 0.26 mV of noise the codes give no finer position than their own width. We tried three ways of using that, on the Python copy of the tracker and the same front end.

| Attempt | Thresholds (quarter codes) | Boundaries | Eye (mV) |
|---|---|---|---|
| parked level replaced by the mirror of the other polarity, end codes half a step beyond their boundary, mean rounded | 11 and 17 | 2 and 4 | 250.2 |
| end codes on their boundary, mirror, mean rounded | 13 and 16 | 3 and 4 | 250.2 |
| end codes on their boundary, mirror, mean truncated | 12 and 15 | 3 and 3 | 255.6 |

The RTL now does the third:

- An end code is taken on its one boundary, so a level whose samples all fall there parks on that boundary.
- A level parked on its far end (lvl_up ones at the top, lvl_dn zeros at the bottom) is replaced by 28 quarter codes less the other polarity's level of the complementary history, when that lies further out. For a linear channel the zero after history h mirrors the one after the complement of h about the trimmed zero, which sits at quarter code 14.
- The threshold is the mean of the two levels truncated, not rounded, because boundary k serves every threshold from 4k to 4k + 3. A mean 3.5 quarter codes above 4k was rounded onto boundary k + 1 before.

The model bench at tt_27C_1v80 (schematic, commit 593742d) built the same front end, and the RTL trained 12 and 15 on it, both on boundary 3 (+2.2 mV). The statistical eye is 255.6 mV high and 0.875 UI wide, against 225.9 mV and 0.859 UI before. The threshold module grew from 14,000 to 17,300 cells and the logic from 30,600 to 33,700 (Yosys `synth`, generic cells). Histories 0 to 7 would sit better on boundary 2. Their midpoint (11.4 quarter codes) lies only 0.6 quarter codes below 12, where boundary 3 takes over, their ones are known only to lie inside code 6, and the mirror leaves out the data's own mid level of −2 mV. The last 7.5 mV of eye needs a lvl_dn shift that reaches the zeros.

`tb_adaptation` runs with lvl_dn at −60 mV and with lvl_up at +60 mV, where the outer zeros or ones stay in an end code. The tracker before this fix set the thresholds after a zero 4 to 6 quarter codes high with the short lvl_dn, and those after a one 4 to 6 low with the short lvl_up, against a tolerance of 2.
