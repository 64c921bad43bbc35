# VTC ramp range

## Cause

Each ramp is discharged by an lvt device whose gate sits at mid-rail, so its overdrive is small and its current moves much more over the corners than the full-swing inverters of the time amplifier and TDC. From tt to ff the ramp time fell to 0.56 times and the relative sensitivity (gm/ID) to 0.64 times. The built-in lead is a fixed fraction of the ramp time, so it shrank with it. At trim 16 the sign boundary sat near -25 mV at ss and between +60 and +90 mV at ff, and at ff codes 5 to 7 lay beyond +120 mV. The 5-bit trim could not reach either end.

## Fix

range0 and range1 add capacitance to both ramps, with about 1.6 times as much on the reference ramp as on the input ramp. A higher range therefore gives a longer ramp, more ps/mV and more built-in lead, so the sign boundary moves to more negative input at every trim code, as the calibration requires. Range 0 has the least lead and suits the slow, hot corner, and range 3 suits the fast, cold one.

We switch capacitance rather than input and foot width because the trim and the level shifts are fixed capacitors on the same ramps. Their effect in mV goes as 1/(C x gm/ID), so a corner with a low gm/ID picks a higher range and gets a larger C, which holds the trim step near 2.5 mV at the range kept at every corner. With scaled devices the trim step would have followed 1/(gm/ID) alone and reached 3.9 mV at ff.

The range capacitors are nfets whose gate is the ramp. Their source and drain are driven by an inverter from the range bit, so a low driver inverts the channel and a high driver leaves it depleted. This keeps series switches out of the ramp nodes. The depleted devices still load the ramps, so an always-depleted dummy on the input ramp matches the extra width on the reference side, and 31 always-off pmos drains on the input ramp match the trim switches on the reference ramp. The ramp capacitors shrank from 10 um to 3 um and the built-in lead capacitor from 0.9 um to 0.42 um, and the trim capacitors are 0.15 um long instead of 0.165 um.

## Results

The vtc bench runs every range at trim 0, 16 and 31 and reports the full set of figures at the range the calibration keeps. It takes that range as the one whose lead at zero input and trim 16 lies nearest the 35 ps centre of the time amplifier and TDC. The conversion bench runs the calibration itself.

| Figure (vtc bench, schematic, rx_pad vref) | tt | ss | ff |
|---|---|---|---|
| lead at trim 16, ranges 0 to 3 (ps) | 20.7, 29.9, 38.3, 45.9 | | 9.9, 14.8, 19.5, 24.0 |
| gain at the range, ranges 0 to 3 (ps/mV) | 0.44, 0.51, 0.57, 0.63 | | 0.16, 0.18, 0.20, 0.23 |
| trim step, ranges 0 to 3 (mV) | 2.81, 2.41, 2.07, 1.78 | | 3.86, 3.31, 2.90, 2.56 |
| range kept | | | 3 |

The trim step exceeds 3 mV only at ranges that the calibration never keeps at that corner (ranges 0 and 1 at ff).
