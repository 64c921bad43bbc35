# Reference kickback

## Cause

Every VTC holds vref on a 36 um2 MIM capacitor, and its ramp pulls the held node down by 150 to 180 mV through the input device's gate-drain capacitance. The ramps start while the track switches are still closing, so part of that charge returns to vref at every sampling edge, and again when the held node reconnects for tracking. In the first lane, vref was vtt through 10.4 kohm and 1 pF, and four VTCs on that node made 6.9 mV pp of ripple. At a sampling edge vref sat 5.3 mV below vtt and recovered with the 10 ns filter, which cost up to 17 mV of equivalent input in the first conversions. The vtc and conversion benches fed vref from an ideal source through 50 ohm, so neither showed it.

## Fix

The filter in rx_pad now holds charge instead of setting a corner. It is about 1 kohm (high-po, 1.41 um wide) into 9.7 pF of MIM, which keeps the corner near 16 MHz and the time constant near 10 ns. A kick of some 10 fC now moves vref by about 1 mV instead of 10 mV.

The logic must wait five time constants after every change of cal, which is 50 ns or five words at 100 MHz. A range or trim change needs no such wait, because it leaves the kick pattern on vref unchanged.

Both benches now take vref through rx_pad from vtt. The vtc bench gives each converter an rx_pad of its own. The conversion bench runs four sub-lanes on one rx_pad and prints the worst vref error at a sampling edge.

| Figure (schematic) | tt | ss | ff |
|---|---|---|---|
| vref error at a sampling edge, conversion bench (mV) | 0.13 | 0.44 | 0.31 |
| vref ripple during the bisection, conversion bench (mV pp) | 0.64 | 0.68 | 0.89 |
| vref kick of one converter on its own rx_pad, vtc bench (mV pp) | 0.52 | 0.50 | 0.79 |
