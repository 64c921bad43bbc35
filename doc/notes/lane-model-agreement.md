# Lane: model eye height against the transistors

## What failed

In the lane at tt_27C_1v80 with the settings trained on the model (range 0, trims 16, delay code 9, thresholds 14 and 15 quarter codes), the eye height after the DFE over the 128 compared bits was 199.9 mV on transistors and 269.5 mV in the model, so eye_height_error_pct was +34.8 % against the ±20 % row. At ss_125C_1v71 it was +103.8 % (119.7 against 244.1 mV), with the sampling instants 0.21 UI after the pad transitions. Neither lane made an error.

## Cause

The two sample the pad at different phases for the same delay code. At code 9 the model bench's delay map puts the sampling instants 0.47 to 0.49 UI after the pad transitions, and the transistor lane put them 0.21 to 0.25 UI after (the rising edge of each sub-lane's `en`, against the zero crossings of pad less vref). At a quarter UI the victim's edge has not yet settled, so the transistor eye is lower.

The lane's clock chain can also start in more than one phase. The same deck at trtol 1, stopped at 45 ns instead of 16 ns, put clk200 and every sampling instant 0.42 ns later with the same delay code. A delay map measured in one start-up of the chain therefore need not hold in another.

## Fix

Not made yet. The delay map of the model bench and the lane's sampling instants must share one reference and one start-up of the clock chain, for example by measuring the map in the lane's own clock path from the same reset sequence, or by having the logic's phase sweep run on the transistor lane's phases. The comparison itself is tested on a synthetic front end in `tests/test_lane_measure.py`.
