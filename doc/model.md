# Link model

The model predicts what each sub-lane converts at a corner. It holds the channel's symbol responses at the VTC input, the voltage-to-code curve of the VTC, time amplifier and TDC chain at every range and trim code, the two level shifts, the delay-code-to-phase map, and the noise and jitter. The logic's cocotb testbench trains the RTL on it, and the statistical eye uses the thresholds that the RTL reached.

## Front end

`model/frontend.py` holds a `FrontEnd` at one corner. The VTC input less vref, sampled at phase φ (UI) after the pad transition of bit n, is

    v[n] = v_dc + Σ_m p(φ + m) s[n − m] + Σ_a Σ_m x_a(φ + m) s_a[n − m]

where s = 2b − 1 are the victim's symbols, s_a those of neighbour a, p is the victim's symbol response and x_a the crosstalk response of neighbour a. A symbol response is half the pulse response of a single one, so a bit adds ±p. A phase beyond 1 UI therefore samples a later bit. The victim and both neighbours send PRBS-15 (x^15 + x^14 + 1) from the lane bench's seeds (0x1A7F, 0x2D41 and 0x6C05), aligned to one bit clock, and bit n of the model is bit n sent in the lane.

A sub-lane converts v[n] + offset plus Gaussian noise. Its code is the number of boundaries below that input. The seven boundaries of range r at trim t are interpolated linearly in t between the measured trim codes, lvl_up and lvl_dn add their measured shifts, and the sub-lane's input-referred offset moves them all. With cal asserted the input is 0 mV. The phase is the delay map's entry for the code, plus the sub-lane's own phase error, plus Gaussian jitter.

| Call | Returns |
|---|---|
| `FrontEnd.synthetic(cursors_mv=..., ...)` | a front end from cursors and an evenly spaced curve, for logic tests |
| `FrontEnd.from_measurements(block_data, responses)` | a front end from the block data and channel responses of one corner |
| `save(path)`, `FrontEnd.load(path)` | JSON |
| `codes(sublane, bit_index, delay=, cal=, lvl_up=, lvl_dn=, range_=, trim=)` | codes 0 to 7, with noise and jitter |
| `boundaries_mv(sublane, range_=, trim=, lvl_up=, lvl_dn=)` | the seven inputs (mV) where the code steps k to k + 1 |
| `transmitted(bit_index)` | victim bits |
| `sampled_mv(bit_index, delay=)` | v[n] with noise and jitter off, each bit on sub-lane n mod 4 |

In `synthetic` the cursors are symbol responses sampled at `peak_ui` (0.5 UI) after the transition, `main_cursor` indexes the main one, and a full-roll-off raised cosine joins them, so a sample at the bit edge takes half of each neighbouring cursor. The sign boundary of range r at trim 16 is `zero_mv + range_zero_mv[r]`, the other boundaries are `lsb_mv` apart, and each trim code moves the curve by `−trim_step_mv`. The noise generator is seeded, so a sequence of calls repeats exactly.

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
| `conversion.trim_step_mv` | largest step of the sign boundary between adjacent trim codes, one a range (printed) |
| `conversion.trim_range_mv` | sign boundary at trim 31 and at trim 0 less that at trim 16, one pair a range (printed) |
| `level_shift.up_mv`, `level_shift.down_mv` | shift of each of the seven boundaries when lvl_up (lvl_dn) alone is asserted at trim 16, either seven values for all ranges or four rows of seven. Up must be positive and down negative |
| `time_amp_gain` | in-situ gain of the time amplifier (printed, because the curve already holds it) |
| `noise_mv_rms` | input-referred noise of the chain at the VTC input (`.noise`) |
| `jitter_ps_rms` | jitter of the sampling edge from the clock path |
| `delay_ui` | 64 values: sampling instant of sub-lane 0 for each delay code, in UI after the data transition at the pad |
| `sublane_phase_ui` | optional, four values: error of sub-lane k's sampling instant from k UI after sub-lane 0 |
| `sublane_delay_ui` | optional, four rows of 64: sampling instant of sub-lane k at each code, in UI after the pad transition of its own bit. It replaces the two keys above, because the phase spacing moves with the code at ss |

The channel responses come in a second object.

| Key | Value |
|---|---|
| `format` | `"hebtime-rx channel responses 1"` |
| `phases_per_ui`, `start_ui` | sample spacing (1/phases_per_ui UI) and time of the first sample, in UI after the 50 % crossing of a victim transition at the pad |
| `victim_mv` | victim symbol response at the VTC input |
| `neighbours_mv` | two crosstalk symbol responses on the same grid |
| `dc_mv` | mid level less vref |
| `source` | the run and corner that made it |
