# VTC ramp range

This note covers the first cut's ramp range, which switched capacitance onto the ramps. The third cut steps the tail current under its ramp pair instead (note "VTC third cut").

## Cause

Each ramp is discharged by an lvt device whose gate sits at mid-rail, so its overdrive is small and its current moves much more over the corners than the full-swing inverters of the time amplifier and TDC. From tt to ff the ramp time fell to 0.56 times and the relative sensitivity (gm/ID) to 0.64 times. The built-in lead is a fixed fraction of the ramp time, so it shrank with it. At trim 16 the sign boundary sat near -25 mV at ss and between +60 and +90 mV at ff, and at ff codes 5 to 7 lay beyond +120 mV. The 5-bit trim could not reach either end.

## Fix

range0 and range1 add capacitance to both ramps, with about 1.6 times as much on the reference ramp as on the input ramp. A higher range therefore gives a longer ramp, more ps/mV and more built-in lead, so the sign boundary moves to more negative input at every trim code, as the calibration requires. Range 0 has the least lead and suits the slow, hot corner, and range 3 suits the fast, cold one.

We switch capacitance rather than input and foot width because the trim and the level shifts are fixed capacitors on the same ramps. Their effect in mV goes as 1/(C x gm/ID), so a corner with a low gm/ID picks a higher range and gets a larger C, which holds the trim step near 2.5 mV at the range kept at every corner. With scaled devices the trim step would have followed 1/(gm/ID) alone and reached 3.9 mV at ff.

The range capacitors are nfets whose gate is the ramp. Their source and drain are driven by an inverter from the range bit, so a low driver inverts the channel and a high driver leaves it depleted. This keeps series switches out of the ramp nodes. The depleted devices still load the ramps, so an always-depleted dummy on the input ramp matches the extra width on the reference side, and 31 always-off pmos drains on the input ramp match the trim switches on the reference ramp. The ramp capacitors shrank from 10 um to 3 um and the built-in lead capacitor from 0.9 um to 0.42 um, and the trim capacitors are 0.15 um long instead of 0.165 um.

## Results

The vtc bench runs every range at trim 0, 16 and 31 and reports the full set of figures at the range the calibration keeps. It picks that range with the calibration's own rule (trim nearest 16), taking the chain's centre threshold as 33 ps of lead. The real threshold moves from about 28 ps (ff) to 43 ps (ss), so at ss the vtc bench reports range 0 where the conversion bench, which runs the calibration itself, keeps range 1. Both ranges have steps under 3 mV at ss.

| Figure (vtc bench, schematic, vref through rx_pad) | tt | ss | ff |
|---|---|---|---|
| lead at zero input and trim 16, ranges 0 to 3 (ps) | 20.7, 29.9, 38.3, 45.9 | 34.3, 46.9, 57.4, 65.8 | 9.9, 14.8, 19.5, 24.0 |
| gain, ranges 0 to 3 (ps/mV) | 0.44, 0.51, 0.57, 0.63 | 0.79, 0.90, 1.01, 1.11 | 0.16, 0.18, 0.20, 0.23 |
| trim step, ranges 0 to 3 (mV) | 2.81, 2.41, 2.07, 1.78 | 2.57, 2.14, 1.77, 1.45 | 3.86, 3.31, 2.90, 2.56 |
| range kept | 1 | 0 (1 in the conversion bench) | 3 |
| trim step at the range kept (mV) | 2.41 | 2.57 | 2.56 |
| trim reach at the range kept (mV) | -39.2, +35.5 | -41.7, +38.0 | -41.7, +37.7 |
| level shifts, small-signal (mV) | -111, +177 | -114, +171 | -118, +188 |
| level-shift error at +-120 mV (mV) | +9.1, -40.3 | +10.3, -49.7 | +0.4, -2.1 |
| cal error (mV) | 0.68 | 0.07 | 2.55 |
| energy a conversion (pJ) | 1.28 | 1.12 | 1.57 |

The trim step exceeds 3 mV only at ranges that the calibration does not keep at that corner (ranges 0 and 1 at ff). The trim reach at one range is about +-38 mV rather than +-45 mV, because the trim capacitors are already at the kit's smallest device and the step had to stay under 3 mV at the fast corner. Adjacent ranges overlap, and over the four ranges the boundary can be moved from about +77 to -44 mV at tt. At ff the calibration keeps range 3 at trims 21 to 26, so the negative side reaches only about -19 mV there. A larger reference-side step (about 0.9 um more per unit) would centre ff at range 3 and is the next change to make.

The lvl_dn shift falls 40 mV (tt) and 50 mV (ss) short at -120 mV, where the lead curve is steepest. Threshold training uses the measured shift curves, so we have left the shift capacitors as they are.

## A sizing tried and not kept

We tried to centre the trim at the kept range and to bring lvl_dn to −120 mV in one step: the built-in lead capacitor from 0.42 to 1.04 um, the reference range unit from 7.3 to 8.05 um (1.8 times the input side), the depleted dummy from 2.8 to 3.55 um, the level-shift switches from 16 to 32 um and the lvl_dn capacitor from 33 to 50 um. In the vtc bench (schematic, 2026-12-20) the trim then sat near 16 at tt and ss, the step at the kept range was 2.16 to 2.34 mV, and the lvl_dn error at −120 mV fell from −40.3 to −1.9 mV at tt. The conversion bench, however, put code 6 at +66.6 mV at ff against the 60 mV row (+46.7 mV before), ff calibration overshot to trims 11 to 13, the ss conversion margin to the bank clock fell from 329 to 160 ps, the energy a conversion rose about 5 %, and lvl_dn stayed 47 mV short at ss. We therefore kept the sizes above.

The probes behind it showed why lvl_dn falls short: the shift capacitor is not restored within the track time. With a 45 um capacitor at tt the reference ramp started its conversion at 1.63 V instead of 1.79 V, and a larger capacitor alone changed nothing, while wider shift switches or a wider precharge device did. The next attempt should widen the precharge devices of both ramps and use a reference range unit near 7.9 um, and must be checked with the conversion bench at ff before anything else.
