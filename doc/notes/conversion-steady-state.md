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

## Cost

The bench takes 646 (ss) to 984 (ff) CPU-s by the figures above, against about 240. It reads the codes from the TDC outputs, so the banks' slaves and the capture loads only cost time. We tried a bench sub-lane whose banks keep their clock inverters and the D side of each flip-flop, the TDC's whole load, with the slaves' gates on the clock nets as capacitors (the offset bench's bank model).

| Run (schematic, same day, loaded machine) | tt | ss | ff |
|---|---|---|---|
| whole banks (CPU-s) | not run that day | 729 | not run that day (984 in the table above) |
| D side of the banks only (CPU-s) | 619 | 629 | 948 |
| zero_mv, D side only | −0.78 | +2.66 (whole banks +2.66) | −3.28 |
| code1_mv, D side only | −20.51 | −16.60 (−16.60) | −41.60 |
| code6_mv, D side only | +26.76 | +19.34 (+19.34) | +43.55 |
| time_ns, D side only | 1.425 | 1.848 (1.848) | 1.117 |
| margin_ps, D side only | 710 | 376 (376) | 958 |

At ss every figure equals that of the whole banks, and the run costs 14 % less. Four sub-lanes with four VTCs, amplifiers and TDCs stay, so this does not reach 240 CPU-s, and the bench keeps the whole banks. Note that the ss run of this day keeps range 0 at trims 19, 20, 20 and 20, where the table above shows range 1, so the circuits have moved since that table was made.
