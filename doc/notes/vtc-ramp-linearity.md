# VTC ramp linearity

## Shared tail

Our first VTC drove both starved inverters from one tail switch, so that the held difference would steer a fixed current between the two ramps. The tail is a switch in triode, not a current source, and there is no headroom for one under inputs at 0.9 V. The input devices therefore acted as two independent current sources sitting in moderate inversion. The gain came out at 0.62 ps/mV, and the slope was 0.85 ps/mV below zero input against 0.47 ps/mV above it. A heavier tail (4 um instead of 8 um) raised the gain further without making the curve more symmetric. The reference ramp also started its conversion still below vdd, because a 2 um precharge device could not restore it within the 1 UI track time.

We split the tail into one degenerating foot switch per ramp and widened the precharge devices to 6 um. Each ramp is now a plain starved inverter, and the gain (0.43 ps/mV) is set by the ramp length and the input device's gm/ID.

## Remaining curvature

The lead is the difference of two times that go as 1/I, so it stays concave. At the typical corner the lead is 1.7 ps at -60 mV and 55 ps at +60 mV, where a straight line through 35 ps would give 10 and 60 ps. Below zero the slope is about 1.6 times the slope above.

We tried a fixed bypass device beside each input device, gated by vref, which carries an input-independent share of the ramp current. With 10 um of bypass next to 14 um of input device, the slope ratio fell to 1.16 and the +-120 mV points became nearly symmetric. The gain fell to 0.22 ps/mV, though. Recovering 0.42 ps/mV needs ramps about twice as long, which puts clk to stop near 400 ps at tt and well past the 450 ps budget at ss. We kept the unbypassed ramps. The level shifts are sized against the measured curve at +-120 mV, not against the small-signal gain, so that threshold training still centres the one and zero levels.
