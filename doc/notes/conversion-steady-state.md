# Conversion bench in steady state

## Cause

The first conversion bench started each chain from the operating point and measured its first conversion. The held nodes, the ramps and the reference have not yet settled at that point, and the first conversion gave 0.50 ps/mV and a 38.4 ps lead at tt where later conversions give 0.40 ps/mV and 33.4 ps. It also fed the reference from an ideal source, ran every chain at trim 16 without a range, and drove en and rst from bench inverters instead of timing_gen.

## Fix

The bench now runs four sub-lanes as in the receiver, with the phases one UI apart and the reference taken from vtt through one rx_pad. Each sub-lane has its own pad-like input (50 ohm and 150 fF), so that each can search its own boundary. One transient runs about 20 conversions a sub-lane, and the control script stops it once a UI to read the code that the bank captured and to set what the next conversion uses.

- Conversions 0 to 2 settle the bench.
- Conversions 3 to 7 run the logic's trim search with cal asserted, sub-lane k at range k. The range whose trim lies nearest 16 is kept (ties to the lower range), and every sub-lane takes it.
- With cal released, conversions 9 to 18 bisect one code boundary a sub-lane (3 to 4, 1 to 2, 5 to 6 and 6 to 7).
- Conversion 19 sits just past each boundary. It gives the time from the sampling edge to the last rising arbiter output, and the margin from there to the bank clock edge that captures the code.

The bench is noiseless, so one conversion decides each search step where the logic takes the majority of 32. The stops follow the bank clock's own delay, which is measured on the first conversion, so the bench keeps working when timing_gen moves the bank clock.

## Results

| Figure (conversion bench, schematic) | tt | ss | ff |
|---|---|---|---|
| range and trim kept | | | |
| zero_mv | | | |
| code1_mv | | | |
| code6_mv | | | |
| time_ns | | | |
| margin_ps | | | |
| vref_error_mv | | | |
