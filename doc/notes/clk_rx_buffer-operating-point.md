# clk_rx_buffer: output level in the operating point

The buffer is an AC-coupled inverter biased at its own trip point by a feedback resistor, followed by a copy of that inverter and two restoring stages. With the pad at vtt, the first two stages sit at the bias in the operating point, and the restoring stages, whose trip point is lower, leave the output high.

We tried to hold the output low in the operating point, so that the code latch in `clk_delay` (transparent while its input is low) would already hold the code when the clock starts. Both attempts cost too much duty cycle.

- A restoring stage with Wp/Wn = 4, whose trip point lies above the bias, took the duty cycle from 50.2 % to 48.3 % at tt and 47.6 % at ss.
- A weak pull-down (nfet, L = 8 um) that moves the second stage 140 mV below the bias in the operating point still took it to 48.4 % at ss.
- Cause: the second stage's edges are slow, because the first stage swings only about ±0.6 V at 800 MHz. Any offset between the bias and the next trip point shows up as duty cycle.

We kept the matched stages, which give 50.2 to 50.4 % over the three corners. In the operating point the output of the buffer is therefore high and the code latch of `clk_delay` holds whatever state the solver gives it (code 0 in ngspice). The code loads in the first low phase. A held code below the set one, as in ngspice, makes the delay grow and stretches the pulses in flight, while a held code above it would shorten them. The divider's reset must stay asserted until the first clock edges have left `clk_delay`, about 8 ns after the clock starts at ss and code 63.
