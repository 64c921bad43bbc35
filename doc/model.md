# Link model

The model predicts what each sub-lane converts at a corner. It holds the channel's symbol responses at the VTC input, the voltage-to-code curve of the VTC, time amplifier and TDC chain at every range and trim code, the two level shifts, the delay-code-to-phase map, and the noise and jitter. The logic's cocotb testbench trains the RTL on it, and the statistical eye then uses the range, trim, delay code and thresholds that the RTL reached.

| File | Contents |
|---|---|
| `model/pulse.py` | channel symbol responses at the real terminations, from one ngspice run at the corner |
| `model/frontend.py` | `FrontEnd`: codes of each sub-lane for any bit, from measurements or synthetic parameters |
| `model/eye.py` | statistical eye after the DFE, and the eye height of sampled bits |
| `model/vectfit.py` | S-parameters of the channel ladder and their vector fit |
| `model/plot_eye.py` | eye and bathtub plot of a trained front end |
| `model/plot_channel.py` | loss and coupling of the channel between 50 Ω ports |

## Channel responses

`pulse.responses(header, netlist, directory, vdd=, corner=)` writes one deck around the channel generator's interposer ladder and runs it in ngspice with one thread. The victim and both neighbours are driven by `tx_driver` (500 Ω) from a 50 Ω source with 50 ps edges, as in the lane bench, and each line ends in the bump and its own `rx_pad` (100 Ω to VTT, ESD diodes). The data pad also carries the receiver's 30 fF wire estimate and four `vtc` cells with static controls. One of them tracks and three hold, because at any instant exactly one sub-lane is in its track UI. The clock line is uncoupled in the ladder and ends in its own pad.

Every line idles high, and each steps down and then up in its own 4.5 ns window while the others stay high. We average the rising step with the inverted falling step, so the driver's small up/down asymmetry is split evenly. The quiet lines idle high because, in a run with the pad terminated to ground, crosstalk took quiet drivers that idled at 0 V below ground, and at ff_n40C_1v89 their ESD diodes stopped the run with a time step too small. At tt the change moved the 50 % crossing by 0.6 ps, the victim response by at most 0.2 mV and each crosstalk peak from 21.2 to 21.5 mV. The step S(t) at the data pad less vref gives the symbol response

    p(τ) = [S(t50 + τ UI) − S(t50 + (τ − 1) UI)] / 2

where t50 is the 50 % crossing of the victim's own step at the pad. The neighbours' responses x_a(τ) use the same t50, because all three sources switch on the same bit clock. The grid runs from −2 to +6 UI in steps of 1/32 UI, and a run costs about 25 CPU-s at tt.

The table gives the responses at each corner (`model/pulse.py` on the schematic `tx_driver`, `rx_pad` and `vtc`). Each neighbour's crosstalk is a derivative pulse that peaks at the victim's transition and has almost died at 0.5 UI. It is therefore an edge effect that costs eye width far more than height.

| Corner | Step at the pad (mV) | 50 % crossing after the source edge (ps) | Main cursor at 0.5 UI (mV) | First post-cursor (mV) | Crosstalk peak, each neighbour (mV) | Crosstalk of both at 0.5 UI (mV) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 283.7 | 188 | 139.1 | 2.7 | 21.2 | 0.4 |
| ss_125C_1v71 | 264.0 | 220 | 127.3 | 4.6 | 15.3 | 0.2 |
| ff_n40C_1v89 | 302.2 | 161 | 149.8 | 1.3 | 27.1 | 0.8 |

We checked the responses against a transistor lane run at tt (schematic, all eleven cells, untrained settings with delay code 32, 238 sampled bits). Its samples fall 0.15 to 0.25 UI after the pad transitions, where the crosstalk is near its largest. Taking each sample's bit and phase from its time and the 188 ps from source edge to pad crossing in the table above, the model predicts the transistors' pad less vref within 5.2 mV rms (largest 16.8 mV, mean +1.4 mV). With thresholds at 0 mV the eye height is 186 mV on transistors and 190 mV in the model.

### Checks

| Check | Tolerance | Result |
|---|---|---|
| ladder .ac against the distributed line (`test_model_vectfit.py`) | 0.005 in S21, FEXT and NEXT | met |
| vector fit of the six-port ladder, 2 real and 8 complex poles, with the fastest mode's 26.9 ps taken out of every far port and put back as a 50 Ω line | 0.01 in any S-parameter, 20 MHz to 10 GHz | 0.0026 |
| the fitted subcircuit with ideal lossless lines (`rel=10`) in ngspice, against the ladder's .ac | 0.01 | 0.0026 |
| the ladder's transient pulse between 50 Ω ports against the inverse FFT of its S21 times the source spectrum (`test_model_pulse.py`) | 1 % of the main cursor | 0.87 mV of 202 mV |

The fit's remainder is not passive, which is acceptable for .ac and for these checks only. Removing the delay costs accuracy here, because the 20-section ladder is itself rational, but it is the form that carries over to a measured or field-solved channel.

## Front end

`model/frontend.py` holds a `FrontEnd` at one corner. The VTC input less vref, sampled at phase φ (UI) after the pad transition of bit n, is

    v[n] = v_dc + Σ_m p(φ + m) s[n − m] + Σ_a Σ_m x_a(φ + m) s_a[n − m]

where s = 2b − 1 are the victim's symbols and s_a those of neighbour a. A phase beyond 1 UI therefore samples a later bit. The victim and both neighbours send PRBS-15 (x^15 + x^14 + 1) from the lane bench's seeds (0x1A7F, 0x2D41 and 0x6C05), aligned to one bit clock, and bit n of the model is bit n sent in the lane.

The sampling phase of sub-lane k at delay code c is the hold of its VTC (the fall of the track-switch gate) after the far-end clock source's edge, less the data pad's 50 % crossing after its own source edge (`pad_delay_ps`), modulo 1 UI. The model bench's clock deck measures the hold in a lane path: the far-end clock, `tx_driver`, interposer and `rx_pad`, then `clk_rx_buffer`, `clk_delay` at code 0, both dividers and four conversion chains, from the same reset and with the driver enabled from a line parked at VTT, as in the lane bench. Each other code adds the difference in line delay that the composed map gives for the edge (rising for sub-lanes 0 and 2, falling for 1 and 3). The lane bench takes its sampling instants at the same hold, so the two share one reference and one start-up.

The composed map comes from lines at fixed codes (0, 16, 48 and 63, and one that steps from 31 to 32), each with its own pad, buffer and dividers. Their clock runs for ten periods and stops low, and the run goes on for 7 ns so that every edge leaves the line. A line's stage delays are averaged over the last three periods driven, which are launched long after its first edge has left it (at ss_125C_1v71 the latency reaches 4.1 periods at code 63). Every full-swing edge into a line must come out as one full-swing edge. Edges launched after the line has filled are counted against those that leave it one latency later, and a line that loses any of them loses the clock. The edges lost while the clock starts are counted apart, because the buffer's AC coupling is still settling then. Codes from the lowest losing line up, and codes that no passing line covers, are printed but never handed to training. The model samples them on a data transition.

A sub-lane converts v[n] plus its input-referred offset plus Gaussian noise (next section). Its code is the number of boundaries below that input. The seven boundaries of range r at trim t are interpolated linearly in t between the measured trim codes, and lvl_up and lvl_dn add their measured shifts. With cal asserted the input is the cal-mode level of the range and trim (next section). The phase is the sampling instant of the sub-lane at the delay code, plus Gaussian jitter.

| Call | Returns |
|---|---|
| `FrontEnd.synthetic(cursors_mv=..., ...)` | a front end from cursors and an evenly spaced curve, for logic tests |
| `FrontEnd.from_measurements(block_data, responses)` | a front end from the block data and channel responses of one corner |
| `save(path)`, `FrontEnd.load(path)` | JSON |
| `codes(sublane, bit_index, delay=, cal=, lvl_up=, lvl_dn=, range_=, trim=)` | codes 0 to 7, with noise and jitter |
| `boundaries_mv(sublane, range_=, trim=, lvl_up=, lvl_dn=)` | the seven inputs (mV) where the code steps from k to k + 1 |
| `transmitted(bit_index)` | victim bits |
| `sampled_mv(bit_index, delay=)` | v[n] with noise and jitter off, each bit on sub-lane n mod 4 |
| `phase_ui(sublane, delay)` | sampling instant in UI after the pad transition of the sub-lane's own bit |

### Calibration path

In cal mode the VTC holds vref through its own cal switches (xscal_n, xscal_p, clocked by track_cal and hold_cal) instead of the pad through the input switches. The held input then differs from the pad at vref by the cal switches' own kick and settling, and the offset calibration centres the sign boundary on that input rather than on 0 mV. The model bench therefore converts with cal asserted and reads each such conversion as a curve conversion, so that its lead is turned into the data-mode input (pad less vref) that gives the same lead at the same range and trim. That input is the cal-mode level, and `codes(..., cal=True)` converts it in place of the channel's signal.

- The curve run converts cal at trim 16 on every range, after a conversion at the same setting, because the logic holds cal over many words.
- The level-shift run converts cal once more on the whole chain at the range that calibration keeps, at the trim that the logic's search keeps on the model's boundaries with the trim-16 level. It is a search rather than an inverse of the boundary, because a carry that moves the boundary the wrong way folds the boundary over. The pair follows the dither nearest zero input, so that the conversion ahead of its settling one is small.
- A trim code between the measured ones (0, 15, 16 and 31) is read through the curves of the codes on either side, linearly in the code, as the boundaries are.

The front end holds the level as a table of 4 ranges by 32 trim codes, linear between the measured codes and level beyond them. The bench prints it ("cal-mode input, ranges 0 to 3") with the figures `cal_r0_mv` to `cal_r3_mv`, `cal_kept_trim` and `cal_kept_mv`, and the front end's assumptions repeat it. `synthetic` takes `cal_mv` as one value, one a range or the whole table, and 0 mV by default. A level of +5 mV at 2.5 mV a trim code moves the trim that the logic's search keeps two codes down (`test_model_frontend.py`).

The cal conversions add eight light conversions to the curve run's 106 and two whole-chain conversions to the level-shift run's 28, about 13 CPU-s at the cost of a conversion in the note on the model bench's block runs. The day's runs shared a loaded machine (block runs 753 CPU-s at tt and 799 at ss), so they can't show the added cost directly. Each one lies on the curve of its own range, so a level beyond the swept inputs follows the end slope, as a boundary does.

The model bench (`signoff sim`, schematic, VTC third cut, 2026-12-21) gives the levels below. The rows with a level set by hand retrain the RTL on the same block data with that level at every range and trim.

| Corner, cal-mode level (mV) | Trained range, trim | Delay code | Eye width (UI) | Eye height (mV) |
|---|---|---|---|---|
| tt_27C_1v80, measured: −4.29, −4.14, −3.70, −4.32 at trim 16 (ranges 0 to 3), −3.25 at trim 18 (range 1) | 1, 19 on every sub-lane | 10 | 0.875 | 215.0 |
| tt_27C_1v80, 0 (as before) | 1, 18 | 10 | 0.875 | 219.2 |
| tt_27C_1v80, +5 (first run of the day, trim 18 at −2.82 mV) | 1, 16 | 10 | 0.875 | 227.8 |
| ss_125C_1v71, measured: +1.39, +1.02, +0.69, +1.00 at trim 16, −12.37 at trim 11 (range 1) | 1, 14 | 14 | 0.844 | 199.2 |
| ss_125C_1v71, 0 (as before) | 1, 12 | 14 | 0.844 | 200.1 |

The curve's input is pad less vref at the instant that the input switch's gate crosses mid-rail, and the switch's own kick then holds the pad 3.2 to 4.3 mV below its settled level in every range (note "Model bench: the calibration path"). At tt the cal level is therefore about 0.2 mV from a pad at vref once that kick is taken out, and most of the −4 mV is the kick. The channel responses carry no kick, so every boundary of the model sits about 4 mV low against the channel's levels, with or without the cal level. The eye height moves by several mV with the trim because each threshold sits on a boundary, and the boundaries step by about 15 mV. At ss the level at trim 11 depends on the conversions two before it, and the trim's 15 to 16 carry moves the boundary the wrong way, so the trained trim there rests on less than the table suggests (note "Model bench: the calibration path").

In `synthetic` the cursors are symbol responses sampled at `peak_ui` (0.5 UI) after the transition, `main_cursor` indexes the main one, and a full-roll-off raised cosine joins them, so a sample at the bit edge takes half of each neighbouring cursor. The sign boundary of range r at trim 16 is `zero_mv + range_zero_mv[r]`, the other boundaries are `lsb_mv` apart, and each trim code moves the curve by `−trim_step_mv`. The noise generator is seeded, so a given sequence of calls repeats.

## Noise

The model's noise is the sum in power of four input-referred terms, which the model bench measures at the corner with `.noise` from 1 MHz to 100 GHz. These runs keep the default sparse solver, because KLU breaks `.noise`.

| Term (figure) | Simulated | Referred to the VTC input |
|---|---|---|
| hold (`noise_hold_mv_rms`) | the conversion chain tracking at mid-rail, noise across `held_in` and `held_ref` | over the tracking gain (held difference over pad less vref, .ac at 10 MHz) |
| ramps (`noise_ramp_mv_rms`) | one chain a side converting at trim 16 and the kept range, its ramp held at the threshold inverter's trip point through a sense source and its held nodes choked to their levels in the transient; the precharged ramps in the tracking chain | the sense source's current noise, integrated over the ramp's own duration (release to trip point, longest over the level-shift run's unshifted conversions) and over the ramp current there, plus the precharge's reset noise over the ramp's slew and each threshold inverter's output noise over its slew, added in power, is a jitter of the VTC lead. It goes through the VTC gain (slope of the trim-16 lead curve at the sign boundary, ps/mV) |
| time amplifier (`noise_ta_mv_rms`) | one falling and one rising stage in slow mode, each loaded by a stage of the other kind, its output held at mid-rail through a sense source and its input at its level in the transient | the current noise of each of the ten stages of both lines (by its kind), integrated over that stage's own longest edge in the level-shift run and over its current, added in power, is a jitter of the amplified lead. It goes through the time amplifier's gain and the VTC gain |
| arbiter (`noise_arbiter_mv_rms`) | one arbiter, each NAND node (`a`, `b`) at its crossing with the other input low | each node's noise over its falling slew in the sign arbiter (stage 3) of the level-shift run, added in power, also through both gains |

A crossing is held by a bench servo. A voltage-controlled source sets the input through a 1 kH choke so that the output sits at mid-rail at DC, and from 1 MHz up the choke is open, so every node keeps its own impedance. The inputs of the threshold inverters and the arbiter are grounded for AC by 1 nF, as their driving stage would hold them. A node that integrates a current during its edge (a ramp, a stage output) is held for AC through a 0 V sense source instead, and the source's current noise, made a voltage by a 1 ohm current-controlled source, is integrated over the node's own edge with the weight |sin(π f T) / (π f)|², which is S_i T / 2 for white noise, and divided by its current (note "Ramp noise of an integrating node").

A voltage noise σ_v at a node becomes a time jitter σ_t = σ_v / slew at its crossing, a charge noise σ_Q at an integrating node σ_t = σ_Q / I, and a jitter of a lead becomes millivolts at the VTC input through the gains:

    σ_in = σ_t,lead / k_vtc,    σ_in = σ_t,amplified / (G · k_vtc)

with k_vtc in ps/mV and G the in-chain gain of the time amplifier.

Note that the voltage noise at a DC crossing is that of a node which sits at its threshold far longer than an edge takes to pass, so the threshold inverters' and the arbiter's parts bound the jitter of a real edge from above. The terms are referred at the range that the bench's calibration keeps, while training may keep another range with a lower VTC gain. The TDC's Vernier stages ahead of the arbiter, the time amplifier's output inverters and flicker noise below 1 MHz are not in the sum.

## Statistical eye

The DFE decides bit n against the threshold of its history h = {d[n−1], d[n−2], d[n−3], d[n−4]}. A trained threshold T (quarter codes) decides 1 when 4 × code > T, so in millivolts it is boundary ⌊T/4⌋ of the sub-lane's curve at its trained range and trim, and T ≥ 28 never decides 1.

For a one and a zero of each history the main cursor and the four DFE cursors give a fixed level. Everything else is random and independent of the history:

- victim cursors before the main one and after the fourth tap,
- every cursor of both neighbours, with independent equiprobable symbols,
- Gaussian noise of `noise_mv_rms`.

The sum of the ±cursor terms is built exactly on a 0.05 mV grid and convolved with the noise. Jitter is a Gaussian mixture of sampling phases (at most a quarter σ apart, out to 7.5 σ), each with its own fixed levels and random part. Decisions in the history are taken as correct. The delay map can reach past 1 UI, where a sub-lane catches a later bit, so the eye is taken at the same instant moved by whole UI to within half a UI of the pulse peak.

| Figure | Definition |
|---|---|
| lowest one, highest zero | levels that a one of history h falls below, or a zero rises above, with probability 1e-12 |
| eye height | 2 × the smallest margin of either level from its own threshold, over the 16 histories and the four sub-lanes, at each sub-lane's trained sampling instant |
| eye width | phases in a row through the trained instant at which no pattern errs with more than 1e-12, the narrowest sub-lane |
| error rate (bathtub) | mean error probability of the 32 patterns at the thresholds |

An error rate from the eye is an estimate. `eye.trained_eye(front, trained)` returns the figures and the lines to print: the noise and jitter that it assumes, the main cursor, the residual ISI and the crosstalk at the sampling instant, and the thresholds in mV.

### Results

The model bench runs the block benches at a corner, builds the front end from them, trains the RTL on it and takes the eye at the trained settings. At tt (schematic, `signoff sim signoff/hebtime_rx.toml model --corner tt_27C_1v80`) the RTL kept range 1 and trim 19 on every sub-lane and delay code 9, and the eye is 226 mV high and 0.859 UI wide at 1e-12. These figures are estimates with 0.26 mV rms noise and 1.49 ps rms jitter. The eye closes on its early side first, where the neighbours' crosstalk peaks.

![Model eye and bathtub at tt](plots/model_eye_tt.png)

The figure comes from that run (model bench, tt_27C_1v80, schematic, RTL-trained settings), drawn by

```
python3 model/plot_eye.py --frontend RUN/model/frontend.json --training RUN/lane_settings.txt --run "..." --out doc/plots/model_eye_tt.png
```

The thresholds that the RTL trained on the same front end before the change of threshold training were 18 after a zero and 21 after a one, on boundaries 4 and 5 (11.8 and 24.0 mV), against level midpoints of −5.2 and +1.1 mV (`eye.ideal_thresholds`), so they cost 37 mV of eye. Every zero lay below the reach of lvl_dn and read code 0, which the tracker took for a level half a step beyond its boundary. With the end-code rule of the threshold adaptation (note on threshold adaptation) the thresholds train to 12 and 15, both on boundary 3 (+2.2 mV), and the eye at tt on the same front end is 255.6 mV high and 0.875 UI wide, against 263 mV with the ideal thresholds.

With the ramps, the time amplifier and the arbiter in the noise (section on noise), and every delay code passed to training, the model bench of 2026-12-21 (schematic, circuits as of 4c8320c) gives:

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| eye width at 1e-12 (UI) | 0.875 | 0.844 | 0.891 |
| eye height at 1e-12 (mV) | 245.3 | 216.9 | 258.5 |
| noise (mV rms): hold, ramps, time amplifier, arbiter | 0.263, 0.669, 0.733, 0.142 | 0.287, 0.951, 0.734, 0.179 | 0.244, 0.783, 1.741, 0.242 |
| noise, total (mV rms) | 1.036 | 1.248 | 1.940 |
| jitter (ps rms) | 1.46 | 2.41 | 0.85 |
| trained delay code | 9 | 13 | 14 |

With the hold capacitors' kT/C alone the same bench gave 255.3, 226.0 and 281.9 mV (note on the model bench's block runs), so the eye is 10, 9 and 23 mV lower, and its width did not move. At ff the VTC gain at the kept range is only 0.168 ps/mV, so the time amplifier's jitter weighs most there. Training on the noisier model kept range 2 and trim 13 on sub-lane 3 at tt, where the other sub-lanes kept range 1 and trim 19.

### Model against transistors

`eye.sample_eye_height(levels_mv, bit_index, sent, thresholds_mv, sublanes=)` takes the held VTC input of every compared bit and the thresholds in mV (one row a sub-lane if they differ), and returns the eye height in the definition above with no probability: 2 × the smallest margin of any compared bit from the threshold of its history. The history comes from the four sent bits before each bit. The model predicts the same bits with `sampled_mv` (noise and jitter off), the same function gives its height, and `eye.height_error_pct` compares the two. `eye.model_against_samples(front, trained, levels_mv, bit_index, sublanes)` does all three, with the thresholds converted through each sub-lane's curve at its trained range and trim.

## Block data

The model bench measures one JSON object of block data at each corner. Every key is required unless marked optional, and a missing, non-numeric, non-finite or misshapen value stops `from_measurements` with a message naming the key.

| Key | Value |
|---|---|
| `format` | `"hebtime-rx block data 1"` |
| `corner`, `source` | corner name, and `schematic` or `extracted` |
| `conversion.ranges` | four objects, one for each range r = 0 to 3, in order |
| `conversion.ranges[r].range` | r |
| `conversion.ranges[r].trims` | trim codes measured, rising, at least two, the same for every range |
| `conversion.ranges[r].boundaries_mv` | for each of those trim codes, the seven inputs (VTC input less vref, mV) at which the steady in-chain code steps from k to k + 1, rising |
| `conversion.ranges[r].cal_trims`, `conversion.ranges[r].cal_mv` | trim codes at which cal was converted (rising, at least one), and the cal-mode level at each (mV, the data-mode input with the same lead) |
| `conversion.trim_step_mv` | largest step of the sign boundary between adjacent trim codes, one a range (printed) |
| `conversion.trim_range_mv` | sign boundary at trim 31 and at trim 0 less that at trim 16, one pair a range (printed) |
| `level_shift.up_mv`, `level_shift.down_mv` | shift of each of the seven boundaries when lvl_up (lvl_dn) alone is asserted at trim 16, either seven values for all ranges or four rows of seven. Up must be positive and down negative |
| `time_amp_gain` | in-situ gain of the time amplifier (printed, because the curve already holds it) |
| `noise_mv_rms` | input-referred noise of the chain at the VTC input (section on noise) |
| `noise_terms_mv_rms` | optional, the terms of `noise_mv_rms` by name (`hold`, `ramp`, `ta`, `arbiter`). Their sum in power must equal `noise_mv_rms` within 0.1 % |
| `vtc_gain_ps_per_mv` | VTC gain at the sign boundary of the kept range at trim 16, through which the noise is referred (printed) |
| `jitter_ps_rms` | jitter of the sampling edge from the clock path |
| `hold_after_source_ui` | optional, four rows of 64: hold of sub-lane k's VTC at each code, in UI after the far-end clock edge. When present it replaces the three keys below, with `pad_delay_ps` of the channel responses taken off and codes from `first_continued_code` on set to 0 (the lowest code whose line lost the clock or that no passing line covers) |
| `delay_ui` | 64 values: sampling instant of sub-lane 0 for each delay code, in UI after the data transition at the pad |
| `sublane_phase_ui` | optional, four values: error of sub-lane k's sampling instant from k UI after sub-lane 0 |
| `sublane_delay_ui` | optional, four rows of 64: sampling instant of sub-lane k at each code, in UI after the pad transition of its own bit. It replaces the two keys above, because the phase spacing moves with the code at ss |

The level shifts are swept from 120 mV beyond the kept range's sign boundary, and the bench's source can put −350 to +450 mV across the pad and vref. A sweep or a dither input beyond that stops the bench with a message that names the range, the sign boundary and the limit, because clamped inputs repeat and the shifted curve then has no inverse. Trim conversions and cal conversions read past the swept inputs are listed apart from the boundaries that lie there, since only the latter are lookups of the model.

The channel responses come in a second object, written by `pulse.responses`.

| Key | Value |
|---|---|
| `format` | `"hebtime-rx channel responses 1"` |
| `phases_per_ui`, `start_ui` | sample spacing (1/phases_per_ui UI) and time of the first sample, in UI after the 50 % crossing of a victim transition at the pad |
| `victim_mv` | victim symbol response at the VTC input |
| `neighbours_mv` | two crosstalk symbol responses on the same grid |
| `dc_mv` | mid level less vref |
| `swing_mv`, `pad_delay_ps` | step at the pad, and its 50 % crossing after the source edge. `pad_delay_ps` is required with `hold_after_source_ui` |
| `source` | the run and corner that made it |

## Assumptions

- The channel, driver and pad are linear about mid-rail. The ESD diodes stay off at ±150 mV.
- The pad load of the four VTCs is one tracking and three holding cells with static controls. Kickback from the hold switches onto the pad and onto vref is not in the responses, so it shows up only in the comparison with transistors. The curves read the pad during that kick, about 4 mV below its settled level at tt.
- Calibration converts the measured cal-mode level of the range and trim, the same on every sub-lane, with the sub-lane's offset and noise.
- Aggressors are aligned with the victim's bit clock and their symbols are independent of the victim's and of each other.
- Noise and jitter are Gaussian and stationary, with the figures measured by the block benches.
- Decisions fed back to the DFE are correct.
