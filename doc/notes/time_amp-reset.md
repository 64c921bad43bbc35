# Time amplifier: reset of the first stages

Every stage of the time amplifier is reset in the fourth UI, falling stages high through a pfet and rising stages low through an nfet on enb. The first falling stage of each line (start1, stop1) has its own cell, `time_amp_first`. It also drives the mode driver, about 22 fF in all, and its input is the VTC's start or stop output, which the amplifier cannot reset.

## Design

- `time_amp_first` is the falling stage with a 2.5 um reset pfet in place of the 0.42 um one. Its pull-downs are unchanged, with nothing in series.
- Its reset pfet is driven by enl, which is en through enb and one more inverter, so the reset ends two gates after the window opens. The stages behind it keep their reset on en and enb.
- The mode driver is unchanged. While the VTC holds start_in high, start1 sits at 1.17 to 1.35 V against both pull-downs at ss_n40C_1v71, above the mode driver's threshold, so fast stays high and the first stage is in its fast mode when the next start edge comes.
- Stages 3 and 5 keep `time_amp_fall`, so the fault ta_nx_pulldown_1x still patches both of them in each line.

## What failed

The first stages had 0.42 um reset pfets on en. In a sub-lane the VTC's start and stop stay high for a long time after en falls. With the VTC's first cut that was about 300 ps at tt and 375 ps at ss_n40C_1v71. While they are high, the 1X nfet of the first stage holds start1 and stop1 low against the reset pfet, and once start1 passes the mode driver's threshold the 4X branch turns on as well. The nodes then have what is left of the UI to recover. With the first cut, a scratch sub-lane deck (20 Dec 2026, schematic) read start1 at 1.50 V at tt and 0.80 to 0.83 V at ss_n40C_1v71 when en rose, and at ss_n40C_1v71 the codes stopped being monotonic.

The VTC's second cut precharges its ramps when the clock falls, but its start and stop still fall late: about 390 ps after en falls at tt (170 ps before the next window opens) and about 510 ps after at ss_n40C_1v71, only 50 to 60 ps before the window opens. We measured every node of the amplifier at each sampling edge of the conversion bench (every conversion after the first, four sub-lanes), schematic, 21 Dec 2026, with the first stages as they were. The figure is the worst distance from the reset level.

| Node | tt_27C_1v80 | ff_n40C_1v89 | ss_n40C_1v71 |
|---|---|---|---|
| start1, stop1 (reset high) | 518, 514 mV (start1 1.30 V) | 230, 226 mV (1.66 V) | 1454, 1421 mV (0.26 V) |
| fast (reset high) | 1698 mV | 1.4 mV | 1710 mV |
| slow (reset low) | 1619 mV | 4.5 mV | 1720 mV |
| start3, start5 and stop3, stop5 | 23 to 24 mV | 25 mV | 21 to 22 mV |
| start2, start4 and stop2, stop4 | 2.0 mV or less | 1.5 mV or less | 35 mV or less |
| VTC start, stop at the amplifier input | 3.1 mV | 0.6 mV | 5.3 mV |

At tt start1 stood at 1.30 V when the window opened and the mode driver had not yet switched back (fast at 0.1 V). At ss_n40C_1v71 start1 was still at 0.26 V, and a scratch deck (bench netlist, fixed settings, range 0, trim 12, 0 mV) showed it reaching only 1.33 V when the next start edge came, 520 ps into the window, with fast rising in the last 90 ps before it. The amplifier's lead there was 204 to 219 ps for a VTC lead of 95 ps, against 493 to 504 ps once the reset was fixed, so the first stage had not been in its fast mode. ss_125C_1v71 was not run with the old stages.

## Results

The same measurement with `time_amp_first` (conversion bench, `signoff sim`, schematic, 21 Dec 2026, 10 ps largest step):

| Node | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 |
|---|---|---|---|---|
| start1, stop1 | 18.0, 16.7 mV | 81.3, 76.1 mV | 1.6, 1.5 mV | 81.7, 82.3 mV |
| fast, slow | 0.02, 1.1 mV | 1.4, 36.7 mV | 0.01, 0.06 mV | 1.4, 685 mV |
| VTC start, stop | 0.4, 0.4 mV | 17.4, 14.4 mV | 0.1, 0.1 mV | 3.2, 2.5 mV |
| worst node (ta_reset_mv) | 24.0 mV (start3) | 81.3 mV (start1) | 25.4 mV (start3) | 685 mV (slow) |

At tt and ff every node is within 26 mV of its reset level when the window opens. At ss_125C_1v71 and ss_n40C_1v71 start1 and stop1 are still 80 mV short then, and slow is still falling at ss_n40C_1v71, because the VTC's outputs fall only 50 to 60 ps before the window opens (at ss_125C_1v71 they are still 15 mV above ground at that moment). The reset pfet stays on for two more gates, and in the fixed-setting deck at ss_n40C_1v71 start1 reached 1.70 V (10 mV short) about 180 ps into the window, some 350 ps before the first start edge, with fast high from 60 ps before the window opened. The amplifier is therefore in its reset state when every conversion starts, but the figure at the window's opening misses the 50 mV we aimed at at both ss corners, and it can only be met there by a VTC whose outputs fall earlier. Against the old stages, conversion_time at ss_n40C_1v71 fell from 2.256 to 2.094 ns (note "Conversion bench in steady state").

The time amplifier bench (`signoff sim signoff/hebtime_rx.toml ta`, schematic, 21 Dec 2026) before and after:

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| gain, 10 to 60 ps | 4.21 to 4.80 | 4.22 to 4.75 | 4.47 to 4.80 | 4.45 to 4.83 | 3.84 to 5.25 | 3.83 to 5.24 |
| nonlinearity (%) | 4.38 | 4.22 | 1.77 | 2.21 | 4.53 | 4.59 |
| delay, later input to later output (ps) | 574.9 | 574.0 | 635.4 | 636.8 | 533.1 | 534.0 |
| energy a conversion (pJ) | 0.8465 | 0.8976 | 0.7948 | 0.8412 | 0.9249 | 0.9760 |

At two crossed corners (benches/crossed/crossed.toml, same day) the bench gave 4.43 to 4.95, 3.54 % and 776.5 ps at ss_n40C_1v71, and 3.92 to 4.49, 1.96 % and 504.5 ps at ff_125C_1v71. The other four crossed corners were not run. "Before" is the time amplifier bench note's run with the old first stages. The fast mode is untouched, so the gain and the delay move by at most 0.05 and 1.4 ps. The energy grows by about 0.05 pJ, mostly from the fight between the reset pfet and the pull-downs while the VTC holds its outputs high.

In the time amplifier bench the VTC's outputs fall about 100 ps after en, and start1 and stop1 of the 60 ps copy stood at 1.648 and 1.607 V at tt, 1.444 and 1.394 V at ss_125C_1v71 and 1.837 and 1.810 V at ff_n40C_1v89 when the measured window opened, with the old stages. With `time_amp_first` they stand at 1.796 and 1.796 V, 1.684 and 1.684 V and 1.889 and 1.889 V (the bench's own decks with a probe added, plain ngspice, 21 Dec 2026).

Because the foot failed on the offset bench at ff, we ran that bench at ff_n40C_1v89 first (`signoff sim`, schematic, 21 Dec 2026). Without mismatch the old stages gave range 1, trim 12, +0.10 mV after trim and −10.71 mV before (the bench's deck with the old cell, plain ngspice), and `time_amp_first` gives range 1, trim 13, −0.78 and −9.07 mV, so the chain's zero moves by 1.6 mV. Mismatch samples 1 and 2 give −0.39 and +0.80 mV after trim and +7.91 and +8.46 mV before, at range 1 and trim 19. Samples 3 to 10 and the other corners were not run.

With the VTC's third cut, whose start and stop fall earlier, the conversion bench's worst node stood 23.1 mV (tt_27C_1v80), 39.2 mV (ss_125C_1v71) and 24.4 mV (ff_n40C_1v89) from its reset level when the window opened (`ta_reset_mv`, `signoff sim`, schematic, 21 Dec 2026). ss_n40C_1v71 with the third cut is in the note "Crossed corners".

## Attempts not kept

- A 4 um nfet on en under both pull-downs of the first stage, with a 2.1 um pull-up. start1 reached 1.835 V at tt, but the foot slowed the fast mode, and in the clean-clone `.ci/run` of cd4a791 the untrimmed offsets at ff_n40C_1v89 moved to +7.4 to +44.6 mV (+0.3 to +37.4 mV before), one sample reached trim 31 at every range and offset_trimmed failed. At ff the first-cut VTC's 0.17 ps/mV turned each ps of that into about 6 mV at the input. A 1.26 um pull-up with the foot left start1 at 1.62 V at ss_n40C_1v71.
- The mode driver's first inverter made a NAND with the reset signal, so that fast stays low through reset and only the 1X nfet fights the pull-up. With a 1.5 um pull-up and the NAND both on en, start1 was at 1.48 V when the window opened at ss_n40C_1v71 (fixed-setting deck above), with both on enl 1.56 V, and with a 2.5 um pull-up on enl 1.65 V. But fast then rises only after the NAND's series stack has pulled its node down, about 330 ps after en at ss_n40C_1v71, and the time amplifier bench, whose start edges come 300 ps after en, read a gain of 2.99 to 3.90 at ss_125C_1v71 (ta_gain fails), 4.07 to 4.80 at tt and 3.69 to 5.22 at ff. Driven from en, the NAND also added about 3.6 fF to en, and the VTC's clock to stop grew by 4 ps at tt.

## Fault

The planted fault ta_nx_pulldown_1x patches `time_amp_fall`, which holds stages 3 and 5 of each line. Applied to the present circuit and run with `signoff sim` at tt_27C_1v80 (schematic, 21 Dec 2026), ta_gain fails with 2.63 to 2.99 at all six inputs (nonlinearity 5.79 %). The other corners and the fault check of `signoff run` were not run.
