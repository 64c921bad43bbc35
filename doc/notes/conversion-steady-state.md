# Conversion bench in steady state

## Cause

The first conversion bench started each chain from the operating point and measured its first conversion. The held nodes, the ramps and the reference have not yet settled at that point, and the first conversion gave 0.50 ps/mV and a 38.4 ps lead at tt where later conversions give 0.40 ps/mV and 33.4 ps. It also fed the reference from an ideal source, ran every chain at trim 16 without a range, and drove en and rst from bench inverters instead of timing_gen.

## Fix

The bench now runs four sub-lanes as in the receiver, with the phases one UI apart and the reference taken from vtt through one rx_pad. Each sub-lane has its own pad-like input (50 ohm and 150 fF), so that each can search its own boundary. One transient runs 23 conversions a sub-lane, and the control script stops it once a UI to read the code that the bank takes and to set what the next conversion uses.

- Conversions 0 to 2 settle the bench.
- Conversions 3 to 7 run the logic's trim search with cal asserted, sub-lane k at range k. The range whose trim lies nearest 16 is kept (ties to the lower range).
- Conversions 9 to 13 run the trim search again in every sub-lane at the range kept, as the logic does for each sub-lane.
- With cal released, conversions 14 to 21 bisect one code boundary a sub-lane (3 to 4, 1 to 2, 5 to 6 and 6 to 7).
- Conversion 22 sits just past each boundary. It gives the time from the sampling edge to the last rising arbiter output, and the margin from there to the bank clock edge that captures the code.

The bench is noiseless, so one conversion decides each search step where the logic takes the majority of 32.

## Reading the code

Our first version read the bank flip-flops one UI after the phases ended a conversion. Once timing_gen moved the bank clock later, that read fell before the flip-flops had switched at ss, so every search step used the code of the conversion before last and the trim search wandered. The bench now measures the bank clock's delay on the first conversion and reads the TDC outputs 100 ps after that edge, before the TDC reset clears them.

## Sub-lane spread

At ff the four sub-lanes settle on trims 21, 26, 26 and 26 at range 3, so sub-lane 0 sits about 13 mV away from the others. Taking the trim found in one sub-lane for all four left the zero of sub-lane 0 at +13.4 mV, which is why every sub-lane now searches its own trim. The cause of the spread has not been found yet.

## Results

| Figure (conversion bench, schematic) | tt | ss | ff |
|---|---|---|---|
| range kept, trims of sub-lanes 0 to 3 | 1; 21, 20, 20, 20 | 1; 13, 14, 14, 13 | 3; 21, 26, 26, 26 |
| zero_mv | -0.8 | +2.0 | -3.3 |
| code1_mv | -20.5 | -15.4 | -40.4 |
| code6_mv | +26.8 | +16.6 | +46.7 |
| time_ns | 1.528 | 1.898 | 1.092 |
| margin_ps | 610 | 329 | 987 |
| vref_error_mv | 0.13 | 0.44 | 0.31 |
| CPU of the analysis, loaded machine (s) | not printed | 646 | 984 |
