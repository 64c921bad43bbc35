# Model bench: the calibration path

The model used to calibrate on 0 mV of input. In the VTC, cal closes xscal_n and xscal_p onto vref while the input switches stay open, so the held input in cal is vref plus the cal switches' own kick and settling. A slip in that path (a switch size, the track_cal or hold_cal clocking) could not move the model's trim or eye. The bench now converts with cal asserted and takes the data-mode input with the same lead as the cal-mode level (model description, section "Calibration path").

## Levels

Model bench, `signoff sim`, schematic, VTC third cut, 2026-12-21:

| Figure | tt_27C_1v80 | ss_125C_1v71 |
|---|---|---|
| cal-mode level at trim 16, ranges 0 to 3 (mV) | −4.29, −4.14, −3.70, −4.32 | SS_LEVELS |
| kept range, the trim converted there, its level (mV) | 1, 18, −2.82 | SS_KEPT |
| pad less vref at the input switch's hold, less the settled pad, ranges 0 to 3 (mV) | −4.3 to −3.2 in every range | SS_KICK |
| trained range, trims | 1; 19, 19, 19, 19 | SS_TRAINED |
| eye width (UI), eye height (mV) | 0.875, 215.1 | SS_EYE |

At tt the cal conversions read the same lead as a data conversion at nominal zero input within 0.6 ps (51.35 against 51.57 ps at range 0, 33.26 against 33.34 ps at range 1). The cal path itself is therefore no design failure at tt. The −4 mV comes from the axis of the curves.

## The curves' input axis

The bench takes a conversion's input as pad less vref at the instant that the input switch's gate (track_in) falls through mid-rail. At that instant the switch's feedthrough holds the pad below its settled level. In the curve run at tt, range 1, a conversion at nominal 0 mV saw the pad at −0.03 mV 400 ps before its phase edge, +3.2 mV at 300 ps after it, −3.9 mV at the hold (340 ps) and −0.03 mV again from 500 ps on. The offset is −4.3 mV at −100 mV of input and −3.2 mV at +220 mV, the same in all four ranges. In cal the input switch stays open and the pad barely moves (−0.4 mV).

The channel responses carry no kick, so the model's boundaries sit about 4 mV below the channel levels that they are compared with. This was so before the cal level was added, and it moves every boundary alike, so the model's own training takes it up. The trim that the model picks now follows the cal path, which is what the lane loads on transistors. The lane bench reads its compared levels at the same instant, so the model's agreement with the lane sees the same offset.

A curve read at the settled pad instead (for example 500 ps after the hold, well before the next input) would remove the offset from the model and make the cal level about −0.2 mV at tt. That changes every boundary, zero and threshold that the bench reports, and the lane's comparison would need the same instant, so it has not been made.

## Cal level against trim

At tt the level at range 1 reads −4.14 mV at trim 16 and −2.82 mV at trim 18. Trim 18 is not a measured curve code, so its level goes through the curves of trims 16 and 31, linearly in the code, as the model's boundaries do. The 1.3 mV can come from the binary trim's steps between 16 and 31, which the linear model does not hold, or from the whole chain against the light chain that the curves run on. We did not separate the two.
