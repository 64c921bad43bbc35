# Time amplifier: reset of the first stages

Every stage of the time amplifier is reset in the fourth UI, falling stages high through a pfet on en and rising stages low through an nfet on enb. The first falling stage of each line (start1, stop1) also drives the mode driver, about 22 fF in all, and its input is the VTC's start or stop output.

## What failed

In a sub-lane the VTC's start and stop stay high for a long time after en falls, because its ramps must first recharge past the skewed threshold inverters: about 300 ps at tt and 375 ps at ss_n40C_1v71. While they are high, the 1X nfet of the first stage holds start1 and stop1 low against the 0.42 um reset pfet, and once start1 passes the mode driver's threshold the 4X branch turns on as well. The nodes then have what is left of the UI to recover.

Scratch sub-lane deck (one sub-lane with its own timing_gen, ideal vref, eleven conversions at 0 to +100 mV and -60 mV), 20 Dec 2026, schematic:

| Corner | start1 when en rises, first conversion | start1 when en rises, later conversions |
|---|---|---|
| tt_27C_1v80 | 1.82 V | 1.50 V |
| ss_n40C_1v71 (range 0, trim 18) | 1.72 V | 0.80 to 0.83 V |

At ss_n40C_1v71 start1 sits at mid-rail when the window opens. The rising stage behind it is then partly on, the mode driver is half switched, and the codes stop being monotonic: in that deck 0 mV read code 3, +15 to +25 mV code 2 and +30 mV code 3 again. Any conversion whose start or stop edge comes late, or not at all, leaves the stage in another state for the next one, so a conversion can depend on the one before.

## Fix tried and not kept

The first falling stage of each line is now its own cell (time_amp_first). A 4 um nfet on en sits under both pull-down branches, so in reset neither can fight the pull-up whatever the input does, and the reset pfet is 2.1 um so that it recharges the mode driver's input within the UI at ss and -40 C. The other stages are unchanged. Their inputs come from stages that are already reset, and in the rising stages the reset nfet is stronger than the 0.3 um 1X pfet.

| Corner | start1 when en rises, later conversions (0.42 um pull-up, no foot) | with the foot and a 1.26 um pull-up | with the foot and a 2.1 um pull-up (kept) |
|---|---|---|---|
| tt_27C_1v80 (range 1, trim 20) | 1.50 V | 1.81 V | 1.835 V |
| ss_n40C_1v71 (range 0, trim 18) | 0.80 to 0.83 V | 1.62 V | not run |
| ff_n40C_1v89 (range 3, trim 24) | 1.75 V | not run | 1.928 V |

The tt and ff figures with the kept cell come from the repeatability decks of the note "Conversion bench in steady state", the others from the scratch deck above.

The foot adds resistance in the fast mode of the first stage only, equally in both lines, so the gain moves little. The time amplifier bench gave, schematic, 21 Dec 2026 (`signoff sim signoff/hebtime_rx.toml ta`):

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| gain, 10 to 60 ps | 4.21 to 4.80 | 4.21 to 4.51 | 4.47 to 4.80 | 4.41 to 4.82 | 3.84 to 5.25 | 3.83 to 5.06 |
| nonlinearity (%) | 4.38 | 3.24 | 1.77 | 2.64 | 4.53 | 4.50 |
| delay, later input to later output (ps) | 574.9 | 565.0 | 635.4 | 637.8 | 533.1 | 527.6 |
| energy a conversion (pJ) | 0.8465 | 0.8366 | 0.7948 | 0.7811 | 0.9249 | 0.9126 |

"Before" is the time amplifier bench note's run of the same deck. The ta bench reads its second window, in which start1 had not recovered either (1.65 V at tt), so its gain at 60 ps changes most. A 1.26 um pull-up gave 4.21 to 4.52 and 3.30 % at tt and was not kept, because it leaves start1 90 mV short at ss and -40 C.

## Fault

The planted fault ta_nx_pulldown_1x patches time_amp_fall, which now holds stages 3 and 5 of each line, since the first stage has its own cell. Applied to a copy and run with `signoff sim` (schematic, 21 Dec 2026), ta_gain still fails at every corner: 2.61 to 2.83 (tt), 2.61 to 3.00 (ss) and 2.58 to 3.86 (ff, five of six values outside, nonlinearity 10.4 %). The whole fault check of `signoff run` was not run.

## Why the fix was not kept

The clean-clone `.ci/run` of cd4a791 (2026-12-21, schematic) ran the offset bench with the reset foot in place. At ff_n40C_1v89 the untrimmed offsets of the ten samples moved to +7.4 to +44.6 mV (+0.3 to +37.4 mV before), calibration kept range 3 at trims 19 to 30, sample 1 read +8.67 mV after trim and sample 7 reached trim 31 at every range and printed no offset, so offset_trimmed failed. The foot sits in series with both pull-downs of the first stage, which slows the fast mode before the mode switch, and at ff the VTC's 0.17 ps/mV turns each ps of that into about 6 mV at the input.

We reran samples 1 and 7 at ff_n40C_1v89 from that run's own decks with one cell swapped (plain ngspice, 2026-12-21):

| Cells | Sample 1: range, trim, trimmed, untrimmed | Sample 7 |
|---|---|---|
| reset foot, replica bank clock (as in the CI run) | 3, 29, +8.67 mV, +44.3 mV | trim 31 at every range, no offset |
| first stages without the foot, replica bank clock | 3, 18, +3.67 mV, +9.5 mV | 3, 20, +2.12 mV, +13.0 mV |
| reset foot, bank clock of four inverters | not finished | 3, 29, +1.86 mV, +37.5 mV |

The first stages are therefore back as they were, and start1 again recovers only to about 1.65 V at tt before the next window opens. A reset that does not load the first stage in its fast mode, for example a pull-up sized against the mode driver without a series foot, is still to be found, and it must be checked on the offset bench at ff before anything else.
