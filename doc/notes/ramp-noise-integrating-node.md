# Ramp noise of an integrating node

The model refers the front end's noise to the VTC input term by term (hold, ramp, time amplifier, arbiter). Each ramp of the VTC is precharged to vdd while the chain tracks, released when the conversion starts, and discharged by its side of the pair until it passes the trip point of its threshold inverter. The time amplifier's stages work the same way on a smaller scale: each output is reset to its rail and then pulled through mid-rail by one device once its input has switched. The noise of such a node is the charge that the discharging current's noise leaves on it between its release and its crossing, and the model bench now measures it that way.

## How the ramp term is measured

For each side we take three figures from the bench's own runs.

- The duration T of the ramp, from the level-shift run (whole chain, the range that calibration keeps, trim 16). The ramp nodes and held nodes are saved there. The release is where the ramp has fallen 2 % of its swing below its precharge, which passes over the kick of the precharge switch, and the crossing is where it falls through the trip point found below. Of the twelve unshifted conversions that spread over the TDC, the one with the longest ramp is kept for each side.
- The noise current into the ramp node, from `.noise` in the crossing deck. The ramp node is held at the threshold inverter's trip point by the existing servo, through a 0 V sense source and a 1 nF capacitor that holds it for AC, and a 1 ohm current-controlled voltage source turns the source's current into a voltage that `.noise` can take. Each side has its own chain, with its held nodes choked to the levels that the transient had at that ramp's crossing (about 1.26 V and above with the second cut's boost, where the deck used to hold them at mid-rail). The deck keeps the default sparse solver.
- The ramp current I at the same operating point, printed from the sense source.

The charge error at the crossing is then

sigma_Q^2 = integral of S_i(f) |sin(pi f T) / (pi f)|^2 df

over 1 MHz to 100 GHz, which is S_i T / 2 for a white one-sided density, and the jitter is sigma_Q / I. The density is interpolated in log-log onto a grid fine enough to follow every lobe of the weight. Two smaller parts are added in power on each side:

- the reset noise that the precharge leaves on the ramp node, from `.noise` of the ramp node in the tracking deck, over the ramp's slew at the trip point,
- the threshold inverter's own noise, as `.noise` at its output with the ramp node held for AC, over the output's slew.

The time amplifier's term is measured in the same way. One stage of each kind (slow mode, loaded as before) has its output held at mid-rail through a sense source and its input held, through a choke, at the median level that the transient has at the stages' crossings. Each of the ten stages then gets its own longest edge from the level-shift run (from 2 % of its swing to mid-rail), and the stage jitters are added in power.

## What was measured before

The ramp term was the stationary `.noise` voltage at the threshold inverter's output, with the ramp node free and servoed to its crossing through a 1 kH choke, over that output's slew in the transient. With the first cut that gave 0.67 mV at tt (note "VTC second cut", section "Why it was not kept"). In the second cut each ramp is discharged by a pair device standing on a tail current source, so the ramp node has a very high output resistance at its crossing. A stationary `.noise` there integrates the discharge current's noise into a low-frequency plateau (the current noise times that resistance, up to the pole of that resistance with the node's capacitance). At tt the start inverter's output carried 17 uV/sqrt(Hz) at 1 MHz and 66 mV rms in all, half of that power below 31 MHz. A ramp that starts from its precharge and crosses some 40 to 60 ps later never builds that up. The same holds for the time amplifier's stage outputs, which were held at mid-rail by the servo with their inputs at the trip point, so that both devices were in saturation and the node had the high resistance of a high-gain inverter. Half of the integrated power of their output noise lay below 13 to 54 MHz.

| Figure (tt_27C_1v80, second cut) | stationary at the crossing | current noise over the node's own edge |
|---|---|---|
| ramps and threshold inverters, ps of VTC lead | 3.027 | 0.498 |
| ramp term, mV | 11.88 | 1.96 |
| time amplifier, ps at its output | 2.363 | 0.910 |
| time amplifier term, mV | 1.84 | 0.71 |
| total noise, mV rms | 12.03 | 2.12 |
| model_eye_height, mV | 61.8 | 201.1 |
| model_eye_width, UI | 0.734 | 0.859 |

The left column is the model bench at the schematic of commit 5641448, the right one the model bench at the schematic of commit RUN_TT, both with `signoff sim signoff/hebtime_rx.toml model --corner tt_27C_1v80` on 2026-12-21. The hold (0.234 mV) and the arbiter (0.353 mV) did not change. The jitter of the clock path (1.460 ps) is measured as before.

## Figures at the corners

RESULTS_TABLE

## Checks

- White current noise over a known duration gives sqrt(S T / 2) / I within 2 % on the bench's own frequency points (the band's upper end at 100 GHz loses 0.5 to 1 % at T = 50 to 100 ps), and doubling T multiplies the jitter by the square root of 2 (tests in `tests/test_model_bench.py`).
- Flicker noise is in the measured density from 1 MHz up. At tt it holds 4.5 % (start) and 6.4 % (stop) of the charge's power. Below 1 MHz the weight is T^2, and extending the start side's 1/f slope three decades further down would add about 2 % of power.
- The ramp current at the operating point is lower than the ramp's current in the transient. At tt the start ramp carries 116.5 uA at its trip point and falls at 13.57 mV/ps, which gives 8.6 fF, while an AC analysis of the same node at its operating point gives 12.5 to 14.3 fF between 1 and 10 GHz (scratch copy of the crossing deck with an AC source in the sense source, tt_27C_1v80, 2026-12-21). So the transient's current is about 1.5 times the operating point's, which we take to come from the pair's source node and the tail's drain, still settling after the foot switch closes. With a density that grows with the current as gm does (as the square root of the current, or as the current itself), the operating point's figures overstate the jitter by about 20 to 35 %. We kept them, because they are the conservative side.
- The crossing is taken at the trip point. The threshold inverter is slow against the ramp, and its output crosses mid-rail only when the ramp has fallen to about 0.47 V at tt, 42 ps (start) and 46 ps (stop) after the trip point. Integrating up to the inverter's output crossing instead would raise the ramps' current part by about 1.4 times, as an upper bound, because noise charge that arrives after the trip point moves the output less and less.

## What was not checked

- No transient-noise run was made to cross-check these figures. ngspice's devices are silent in a transient, and a seeded noise source sized from these densities was not built.
- The threshold inverters' part (0.153 ps at tt), the arbiter and the clock path's jitter are still stationary `.noise` at a crossing over a slew, and they carry the same kind of overstatement. Half of the arbiter's output noise power lay below about 22 MHz, the delay stage's below 86 MHz. They were left as they are.
- The time amplifier's stages are taken in slow mode. Stages whose edge passes after the mode switch run in fast mode with about five times the current, so their jitter is overstated here.
- The ramp's duration and noise are those of the longest ramp of each side over the TDC's span, not of the conversion at the sign boundary.
- ss_125C_1v71 and ff_n40C_1v89 stop in the bench before any noise run, because the second cut's lead is not monotonic at range 0 (see "Figures at the corners").
