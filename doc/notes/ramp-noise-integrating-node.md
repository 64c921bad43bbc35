# Ramp noise of an integrating node

The model refers the front end's noise to the VTC input term by term (hold, ramp, time amplifier, arbiter). Each ramp of the VTC is precharged to vdd while the chain tracks, released when the conversion starts, and discharged by its side of the pair until it passes the trip point of its threshold inverter. The time amplifier's stages work the same way on a smaller scale: each output is reset to its rail and then pulled through mid-rail by one device once its input has switched. The noise of such a node is the charge that the discharging current's noise leaves on it between its release and its crossing, and the model bench now measures it that way.

## How the ramp term is measured

For each side we take three figures from the bench's own runs.

- The duration T of the ramp, from the level-shift run (whole chain, the range that calibration keeps, trim 16). The ramp nodes and held nodes are saved there. The release is where the ramp has fallen 2 % of its swing below the highest point it reaches before its crossing, and the crossing is where it falls through the trip point found below. That highest point is the top of the kick that the ramp clock couples in as the precharge opens (about 190 mV above vdd at tt), which is where the node is left to the pair. At ss_125C_1v71 the precharge itself ends only after the phase edge, so the ramp's level at the edge can't serve. Of the twelve unshifted conversions that spread over the TDC, the one with the longest ramp is kept for each side.
- The noise current into the ramp node, from `.noise` in the crossing deck. The ramp node is held at the threshold inverter's trip point by the existing servo, through a 0 V sense source and a 1 nF capacitor that holds it for AC, and a 1 ohm current-controlled voltage source turns the source's current into a voltage that `.noise` can take. Each side has its own chain, with its held nodes choked to the levels that the transient had at that ramp's crossing (about 1.26 V and above with the second cut's boost, where the deck used to hold them at mid-rail). The deck keeps the default sparse solver.
- The ramp current I at the same operating point, printed from the sense source.

The charge error at the crossing is then

sigma_Q^2 = integral of S_i(f) |sin(pi f T) / (pi f)|^2 df

over 1 MHz to 100 GHz, which is S_i T / 2 for a white one-sided density, and the jitter is sigma_Q / I. The density is interpolated in log-log onto a grid fine enough to follow every lobe of the weight. Two smaller parts are added in power on each side:

- the reset noise that the precharge leaves on the ramp node, from `.noise` of the ramp node in the tracking deck, over the ramp's slew at the trip point,
- the threshold inverter's own noise, as `.noise` at its output with the ramp node held for AC, over the output's slew.

The time amplifier's term is measured in the same way. One stage of each kind (slow mode, loaded as before) has its output held at mid-rail through a sense source and its input held, through a choke, at the median level that the transient has at the stages' crossings. Each of the ten stages then gets its own longest edge from the level-shift run (from 2 % of its swing to mid-rail), and the stage jitters are added in power.

## What was measured before

The ramp term was the stationary `.noise` voltage at the threshold inverter's output, with the ramp node free and servoed to its crossing through a 1 kH choke, over that output's slew in the transient. With the first cut that gave 0.67 mV at tt (note "VTC second cut", section "Why it was not kept"). In the second cut each ramp is discharged by a pair device standing on a tail current source, so the ramp node has a very high output resistance at its crossing. A stationary `.noise` there integrates the discharge current's noise into a low-frequency plateau (the current noise times that resistance, up to the pole of that resistance with the node's capacitance). At tt the start inverter's output carried 17 uV/sqrt(Hz) at 1 MHz and 66 mV rms in all, half of that power below 31 MHz. A ramp that starts from its precharge and crosses some 50 to 75 ps later never builds that up. The same holds for the time amplifier's stage outputs, which were held at mid-rail by the servo with their inputs at the trip point, so that both devices were in saturation and the node had the high resistance of a high-gain inverter. Half of the integrated power of their output noise lay below 13 to 54 MHz.

| Figure (tt_27C_1v80, second cut) | stationary at the crossing | ramps only reworked | ramps and time amplifier reworked |
|---|---|---|---|
| ramps and threshold inverters, ps of VTC lead | 3.027 | 0.498 | 0.561 |
| ramp term, mV | 11.88 | 1.96 | 2.20 |
| time amplifier, ps at its output | 2.363 | 2.363 | 0.910 |
| time amplifier term, mV | 1.84 | 1.84 | 0.71 |
| total noise, mV rms | 12.03 | 2.72 | 2.35 |
| model_eye_height, mV | 61.8 | 192.8 | 197.9 |
| model_eye_width, UI | 0.734 | 0.859 | 0.859 |

The columns are the model bench (`signoff sim signoff/hebtime_rx.toml model --corner tt_27C_1v80`, 2026-12-21) at the schematics of commits 5641448, c50f3ca and bc54b3d. The hold (0.234 mV) and the arbiter (0.353 mV) did not change, and neither did the jitter of the clock path (1.460 ps). Between the second and third columns the ramps' release also moved to the top of the kick, which lengthened them from 41.9 to 51.0 ps (start) and from 57.1 to 75.5 ps (stop).

## Figures at the corners

| Figure | tt_27C_1v80 | ss_125C_1v71 (scratch, range 1) | ff_n40C_1v89 (scratch, range 1) | tt_27C_1v80, first cut (range 2) |
|---|---|---|---|---|
| start ramp, duration (ps) and current at the trip point (uA) | 51.0, 116.5 | 48.3, 102.5 | 57.3, 174.1 | 115.3, 524.8 |
| stop ramp, duration (ps) and current at the trip point (uA) | 75.5, 69.1 | 75.6, 60.7 | 101.5, 135.2 | 121.9, 730.6 |
| ramp current noise, precharge reset, threshold inverters (ps) | 0.537, 0.061, 0.153 | 0.631, 0.075, 0.236 | 0.360, 0.074, 0.097 | 0.190, 0.052, 0.221 |
| VTC gain (ps/mV), time-amplifier gain | 0.255, 5.05 | 0.268, 5.04 | 0.122, 6.52 | 0.560, 6.01 |
| hold (mV) | 0.234 | 0.245 | 0.222 | 0.263 |
| ramps and threshold inverters (mV) | 2.20 | 2.53 | 3.11 | 0.53 |
| time amplifier (mV, and ps at its output) | 0.71 (0.910) | 0.97 (1.318) | 0.80 (0.636) | 0.28 (0.936) |
| sign arbiter (mV) | 0.353 | 0.565 | 0.659 | 0.134 |
| total (mV rms) | 2.35 | 2.78 | 3.28 | 0.67 |
| model_eye_height (mV), model_eye_width (UI) | 197.9, 0.859 | not run | not run | 252.9, 0.875 |

The tt column is the model bench at commit bc54b3d. The first cut's column is the same bench on a scratch copy of that commit with `circuits/vtc.spice` of the first cut in place (not committed), run the same day. The stationary method had given that cell 0.67 mV for its ramps and 1.06 mV in all (note "VTC second cut"), so the first cut's ramp term moves little. That fits a ramp node of lower resistance (an lvt device on a foot switch rather than a pair on a tail current source), which we did not measure.

The model bench stops at ss_125C_1v71 and ff_n40C_1v89 before any noise run, because the second cut's lead at range 0 and trim 16 is not monotonic (ss: with the trim's added offset; ff: the lead falls from 140.3 ps at −86 mV to 50.4 ps at −28 mV and then rises). Both runs were made at commit c50f3ca. Their columns above come from a scratch script that calls the bench's own functions on the bench's header and cells at that corner (schematic of commit bc54b3d): four settling conversions and twelve unshifted conversions from −60 to +60 mV at range 1 and trim 16 on the whole chain, the VTC gain as a straight line over the inputs within ±50 mV, the time amplifier's gain from the same conversions, then the bench's noise decks. At ff the lead also folds back at range 1, below about −28 mV (51.1 ps at −51.5 mV against 29.8 ps at −27.7 mV), so its gain and its longest stop ramp partly come from the fold. No eye was run at either corner.

## Checks

- White current noise over a known duration gives sqrt(S T / 2) / I within 2 % on the bench's own frequency points (the band's upper end at 100 GHz loses 0.5 to 1 % of the charge at T = 100 to 50 ps), and doubling T multiplies the jitter by the square root of 2 (tests in `tests/test_model_bench.py`).
- Flicker noise is in the measured density from 1 MHz up. At tt the band below 100 MHz holds 5.5 % (start) and 8.5 % (stop) of the charge's power. Below 1 MHz the weight is T^2, and extending the 1/f slope three decades further down would add about 3 % (start) and 4 % (stop) of power. Flicker noise below 1 MHz was not analysed.
- The ramp current at the operating point is lower than the ramp's current in the transient. At tt the start ramp carries 116.5 uA at its trip point and falls at 13.57 mV/ps, which gives 8.6 fF, while an AC analysis of the same node at its operating point gives 12.5 to 14.3 fF between 1 and 10 GHz (scratch copy of the crossing deck with an AC source in the sense source, tt_27C_1v80, 2026-12-21). So the transient's current is about 1.5 times the operating point's, which we take to come from the pair's source node and the tail's drain, still settling after the foot switch closes. With a density that grows with the current as gm does (as the square root of the current, or as the current itself), the operating point's figures overstate the jitter by about 20 to 35 %. We kept them, because they are the conservative side.
- The crossing is taken at the trip point. The threshold inverter is slow against the ramp, and its output crosses mid-rail only when the ramp has fallen to about 0.47 V at tt, 42 ps (start) and 46 ps (stop) after the trip point. Integrating up to the inverter's output crossing instead would raise the ramps' current part by about 1.3 times, as an upper bound, because noise charge that arrives after the trip point moves the output less and less.

## What was not checked

- No transient-noise run was made to cross-check these figures. ngspice's devices are silent in a transient, and a seeded noise source sized from these densities was not built.
- The threshold inverters' part (0.153 ps at tt), the arbiter and the clock path's jitter are still stationary `.noise` at a crossing over a slew, and they carry the same kind of overstatement. Half of the arbiter's output noise power lay below about 22 MHz, the delay stage's below 86 MHz. They were left as they are.
- The time amplifier's stages are taken in slow mode. Stages whose edge passes after the mode switch run with their 4X branch on, and their jitter is overstated here.
- The ramp's duration and noise are those of the longest ramp of each side over the TDC's span, not of the conversion at the sign boundary.
- ss_125C_1v71 and ff_n40C_1v89 stop in the bench before any noise run, because the second cut's lead is not monotonic at range 0 (see "Figures at the corners").
