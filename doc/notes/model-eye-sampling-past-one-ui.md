# Model eye with a delay map past one UI

## What failed

The first statistical eye took the main cursor at lag 0 of the sampling instant that the delay map gives. The model bench measures that instant from a pad transition, and at tt delay code 0 already lands 1722 ps (2.76 UI) after it. The eye then read the main cursor from the tail of the pulse, where it is near zero, and failed outright once the instant passed about 4 UI.

## Cause

A sub-lane that samples more than one UI after a transition catches a later bit. The front end's `codes` and `sampled_mv` follow that rule, so the logic saw the right stream, but the eye and the comparison with transistors assumed that the instant always belonged to the bit of that transition.

## Fix

The eye and `model_against_samples` move the instant by whole UI to within half a UI of the pulse peak (`FrontEnd.decided_phase_ui`) before they take any cursor. A test checks that a map at 2.5 UI gives the same eye as one at 0.5 UI, and that samples past one UI are predicted for the bit that was sent.

## Also met

The first jitter mixture stepped the phase by 1/64 UI (9.8 ps), five times the 1.5 to 2.5 ps rms that the clock path gives, so each side lobe carried a whole 9.8 ps jump. The jitter is now sampled at a quarter σ or finer.
