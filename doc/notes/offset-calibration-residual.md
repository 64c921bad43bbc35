# Offset left by calibration

After the range and trim search, the sign boundary should sit within half a trim step of zero input. On the offset bench it sits to the positive side at every corner. The search itself works: it finds the trim at which the code in cal steps from 3 to 4. What differs is the conversion in mission.

## What failed

Offset bench, sample 1 of each corner, with the ramp range, the decoupled vref and the delayed bank clock (transistors):

| Corner | Range, trim | trimmed_mv | untrimmed_mv |
|---|---|---|---|
| tt_27C_1v80 | 1, 15 | +3.06 | +0.38 |
| ss_125C_1v71 | 0, 15 | +2.63 | −0.38 |
| ff_n40C_1v89 | 3, 19 | +5.31 | +12.56 |

At every corner the trimmed offset is positive and larger than half a trim step (2 to 3 mV), and at tt and ss it is larger than the offset at trim 16. The row's 8 mV holds for these three samples, with 2.7 mV to spare at ff.

## Cause

The ramps start while the track switches are still opening, so the held nodes are already kicked down by about 80 mV at the moment that each switch turns off, and part of that kick is still returning through the switch to its source. In cal both held nodes return it into vref, which now has 9.7 pF. In mission the input side returns it into the pad, which has about 0.2 pF behind 33 ohm (termination and line), through the input switch instead of the cal switch.

A probe of the same ff sample at range 3 and trim 17, with the input at zero and the bank clock not yet delayed, shows the difference at the instant that the reference switch turns off:

| | cal | mission |
|---|---|---|
| held_in less held_ref | −5.3 mV | −12.1 mV |
| pad less vtt | | −2.7 mV |
| vref less vtt | −0.25 mV | −0.13 mV |
| lead | 25.95 ps | 24.67 ps |

vref is quiet in both modes, so its decoupling is not the cause. held_in loses 6.8 mV more in mission than in cal, 2.7 mV of it at the pad itself. The search can't see this, because cal never takes the pad path.

## Fix

Not made yet. The kick must not depend on the source behind a switch, or cal must see the same source as mission. Either the ramps start after every track switch has opened, or the input pair's kick is cancelled at the held nodes, or cal ties the input to vref ahead of the input switch and behind an impedance that matches the pad's.
