# Channel crosstalk

## What failed

Our first cross-section put the three data lines over a solid ground plane on the RDL layer below, with inductance and capacitance from the image method of thin wires over a plane. Spacing was the only coupling knob. At 800 MHz between 50 ohm ports the far-end coupling stayed between -50 and -66 dB for spacings of 1 to 4 um, against the -18 dB that the channel must show. Even with the mutual inductance and capacitance set by hand, a 64 ohm line over a plane did not get above -27 dB.

## Cause

A line over a nearby plane is close to a homogeneous TEM line, so the inductive and capacitive far-end terms cancel. What is left grows with the electrical length, which is only about 0.12 rad for 4 mm at 800 MHz. No spacing on a plane gives -18 dB.

## Fix

We dropped the plane and use the slow-wave line of a passive silicon interposer. The 10 ohm-cm substrate under 3 um of oxide sets each line's capacitance, and the return current flows in ground lines at the edges of the routing group. Every line then shares most of its return loop with its neighbours (k12 = 0.77), while the capacitive coupling stays small (14 fF/mm against 102 fF/mm to the substrate). The return-line distance and R_dc are fitted to -18 dB and -2.5 dB. The fit gives d_g = 224 um and R_dc = 5.9 ohm/mm, and the line impedance is about 110 ohm.

The coupling is mostly inductive, so it scales with the aggressor's current. With the real 500 ohm driver and the 100 ohm termination, a sine at 800 MHz couples only 12 mV peak-to-peak into the victim per neighbour. An edge couples far more. A 295 mV step with an 80 ps source edge gives -43 mV at the victim's far end and +85 mV at its near end, per neighbour. The statistical model and the lane must use edges, not the 800 MHz figure.
