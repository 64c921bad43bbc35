# Model bench: the calibration path

The model used to calibrate on 0 mV of input. In the VTC, cal closes xscal_n and xscal_p onto vref while the input switches stay open, so the held input in cal is vref plus the cal switches' own kick and settling. A slip in that path (a switch size, the track_cal or hold_cal clocking) could not move the model's trim or eye. The bench now converts with cal asserted and takes the data-mode input with the same lead as the cal-mode level (model description, section "Calibration path").

## Levels

Model bench, `signoff sim`, schematic, VTC third cut, 2026-12-21, with the cal pair of the level-shift run after the dither nearest zero input:

| Figure | tt_27C_1v80 | ss_125C_1v71 |
|---|---|---|
| cal-mode level at trim 16, ranges 0 to 3 (mV) | −4.29, −4.14, −3.70, −4.32 | +1.39, +1.02, +0.69, +1.00 |
| kept range, the trim converted there, its level (mV) | 1, 18, −3.25 | 1, 11, −12.37 |
| pad less vref at the input switch's hold, less the settled pad (mV) | −4.3 to −3.2 in every range | |
| trained range, trims, delay code | 1; 19, 19, 19, 19; 10 | 1; 14, 14, 14, 14; 14 |
| the same with the level at 0 mV (retrained on the same block data) | 1; 18 on every sub-lane; 10 | 1; 12 on every sub-lane; 14 |
| eye width (UI), eye height (mV) | 0.875, 215.0 | 0.844, 199.2 |
| the same with the level at 0 mV | 0.875, 219.2 | 0.844, 200.1 |
| noise (mV rms): hold, ramps, time amplifier, arbiter; total | 0.242, 2.166, 0.706, 0.311; 2.312 | 0.252, 2.137, 0.670, 0.418; 2.292 |
| jitter (ps rms) | 1.460 | 2.412 |

In the first ss run, with the cal pair after the last dither, the RTL also trained trim 14, and the eye was 0.8125 UI and 156.1 mV, against 0.844 UI and 196.2 mV on the same block data with the level at 0 mV (trim 16). The eye at ss moves by tens of mV with the trained thresholds, which sit on boundaries about 20 mV apart there.

The third cut's own run (note "VTC third cut", model bench) read 0.875 UI and 220.4 mV at tt with trim 18, and 0.844 UI and 160.4 mV at ss with trims 13, 13, 16 and 16, with noise terms within 0.05 mV of those above.

At tt the cal conversions read the same lead as a data conversion at nominal zero input within 0.6 ps (51.35 against 51.57 ps at range 0, 33.26 against 33.34 ps at range 1). The cal path itself is therefore no design failure at tt. The −4 mV comes from the axis of the curves.

## The curves' input axis

The bench takes a conversion's input as pad less vref at the instant that the input switch's gate (track_in) falls through mid-rail. At that instant the switch's feedthrough holds the pad below its settled level. In the curve run at tt, range 1, a conversion at nominal 0 mV saw the pad at −0.03 mV 400 ps before its phase edge, +3.2 mV at 300 ps after it, −3.9 mV at the hold (340 ps) and −0.03 mV again from 500 ps on. The offset is −4.3 mV at −100 mV of input and −3.2 mV at +220 mV, the same in all four ranges. In cal the input switch stays open and the pad barely moves (−0.4 mV).

The channel responses carry no kick, so the model's boundaries sit about 4 mV below the channel levels that they are compared with. This was so before the cal level was added, and it moves every boundary alike, so the model's own training takes it up. The trim that the model picks now follows the cal path, which is what the lane loads on transistors. The lane bench reads its compared levels at the same instant, so the model's agreement with the lane sees the same offset.

A curve read at the settled pad instead (for example 500 ps after the hold, well before the next input) would remove the offset from the model and make the cal level about −0.2 mV at tt. That changes every boundary, zero and threshold that the bench reports, and the lane's comparison would need the same instant, so it has not been made.

## Cal level against trim

The cal path acts on the held input, and the trim on the held reference after the hold, so the level should hardly depend on the trim. It does, and by more at ss:

| Run | Cal pair after | Level at trim 16 (mV) | Level at the other trim (mV) |
|---|---|---|---|
| tt_27C_1v80, first run | the +102.6 mV dither | −4.14 | −2.82 at trim 18 |
| tt_27C_1v80, kept order | the +4.9 mV dither | −4.14 | −3.25 at trim 18 |
| ss_125C_1v71, first run | the +63.6 mV dither | +1.02 | −7.24 at trim 11 (36.95 ps) |
| ss_125C_1v71, kept order | the +2.2 mV dither | +1.02 | −12.37 at trim 11 (35.13 ps) |

Every cal conversion follows a settling conversion at its own setting, so the input two conversions back moved the lead by 1.8 ps at ss, about 7 % of the 61 mV between the two dithers. The VTC's memory therefore reaches past the one conversion that the settling conversions take up (about 16 % of the input before at ss, note "VTC third cut"). The curve run's trim points follow their settling conversion in the same way, after jumps of up to 240 mV, so at ss they may carry several mV of the sweep before them. The 15 to 16 carry that moves the sign boundary the wrong way at ss (12.1 mV at range 0 and 4.6 mV at range 1 in the kept run) may come partly from this and not from the trim capacitors. We did not separate the two.

The other part is the model's trim. Trims 11 and 18 are not measured curve codes, so their level goes through the curves of the measured codes on either side, linearly in the code, as the model's boundaries do. A level that differs from the trim-16 one by Δ therefore says that the model's boundary at that trim lies Δ from the real one, if the cal path holds the same input at every trim. At ss the wrong-way carry also leaves no code between 15 and 16 at the level, so a level 1 mV above the trim-16 boundary sends the search down to trim 12 (0 mV) or 14 (measured table), and the lane then loads a trim whose boundary the model interpolates over 15 codes.

## Not done

- The curves' input axis (section above).
- Trim points and cal conversions free of the memory two conversions back, for example two settling conversions where the input jumps, at about 1.2 CPU-s each in the light chain.
- ff_n40C_1v89 was not run with the calibration path.
