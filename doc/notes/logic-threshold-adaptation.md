# Threshold adaptation

The thresholds are the means of the ones' and zeros' levels of each history, tracked by sign-sign steps while a level shift brings one polarity inside the codes. Two versions of the tracker failed before the one in the RTL.

## What failed

The first version let all sixteen bits of a word vote and picked each bit's shifted code centre straight out of the 448-bit shift table. Yosys made 31,000 cells of it, against 11,500 for the whole logic before training was added (generic cells after `synth`, no ABC mapping). Halving the voters still left 17,600.

With levels in whole quarter codes, the nominal front end (30 mV post-cursor, two 20 mV neighbours) ended with thresholds up to 3.5 quarter codes off their ideal after 512 words a shift. The tolerance of the `logic` bench is 4.

## Cause

A part-select at a computed offset (`8 * (14r + 7s + k)`) becomes a shifter across the whole table for every access, and there were 64 of them. The level error was the dither of a median tracked in whole steps on codes that are 4 quarter codes apart. Training stops at a random point of that dither.

## Fix

- Each sub-lane selects its range and shift row once with a case statement, and its eight code centres are registered a word behind the shift, which the settle wait covers.
- Four bits vote each word, one per sub-lane, in a group that moves on every word. The threshold module is now 12,800 cells.
- Levels carry two more fraction bits. Steps are a quarter code for the first half of each phase and a sixteenth of a code for the second. The nominal front end then ends within 2.3 quarter codes of the ideal at every history.
