import math

import numpy as np

from . import measure
from .measure import BlockError, UI_PS

TRIM_CENTRE = 16
REPORTED_TRIMS = [0, 1, 2, 4, 8, 15, 16, 31]
SIGN_BOUNDARY = 3
RANGES = 4
TA_SPAN_PS = (10.0, 60.0)
OTHER_STAGES = 8         # divider, timing generator and VTC clock buffer, counted as line stages


# CONVERSION

def conversion_results(samples, ranges):
    """Block data of the conversion chain from the conversions of every chain.

    samples[k] lists (slot, sample) pairs of chain k after its warm-up, ranges[k] is its range setting.
    Returns the block-data part, printed figures and notes.
    """
    if sorted(ranges) != list(range(RANGES)):
        raise BlockError(f"the chains must cover ranges 0 to 3 once each, not {ranges}")
    pooled = [sample for chain in samples for _, sample in chain]
    if not pooled:
        raise BlockError("no conversion was measured")
    leads = [s["lead_ps"] for s in pooled]
    bits = [s["bits"] for s in pooled]
    if all(s.get("margins_ps") for s in pooled):
        thresholds, wrong, width = measure.thresholds_from_margins(leads, [s["margins_ps"] for s in pooled], bits)
        notes = [f"TDC stage thresholds {', '.join(f'{t:.1f}' for t in thresholds)} ps of VTC lead, from the "
                 f"arbiter margins; the arbiters' decision point is bracketed within {width:.2f} ps"]
    else:
        thresholds, wrong, widths = measure.stage_thresholds(leads, bits)
        wrong, width = int(wrong.sum()), float(widths.max())
        notes = [f"TDC stage thresholds {', '.join(f'{t:.1f}' for t in thresholds)} ps of VTC lead, "
                 f"bracketed within {width:.1f} ps by {len(pooled)} pooled conversions"]
    if wrong > 0:
        notes.append(f"{wrong} arbiter decisions disagree with a single decision point")
    unsettled = sum(s["unsettled"] for s in pooled)
    if unsettled:
        notes.append(f"{unsettled} stage outputs were still between the rails at the bank clock edge")

    by_range = [None] * RANGES
    figures = {}
    for chain, pairs in enumerate(samples):
        r = ranges[chain]
        tagged = {}
        for slot, sample in pairs:
            tagged.setdefault(slot.tag, []).append((slot, sample))
        for tag in ("curve", "trim", "up", "down"):
            if tag not in tagged:
                raise BlockError(f"range {r}: no {tag} conversions")

        curve = measure.Curve([s["vin_mv"] for _, s in tagged["curve"]], [s["lead_ps"] for _, s in tagged["curve"]],
                              f"range {r} at trim 16")
        trims = {slot.trim: sample for slot, sample in tagged["trim"]}
        offsets = measure.trim_offsets(curve, trims)
        offsets[TRIM_CENTRE] = 0.0
        missing = [t for t in REPORTED_TRIMS if t not in offsets]
        if missing:
            raise BlockError(f"range {r}: trim codes {missing} were not measured")
        boundaries = [curve.input_at(thresholds - offsets[t]).tolist() for t in REPORTED_TRIMS]
        centre = np.array(boundaries[REPORTED_TRIMS.index(TRIM_CENTRE)])

        every = measure.superposed_offsets(offsets)
        zeros = measure.sign_boundary_by_trim(curve, thresholds, every)
        step = float(np.max(np.abs(np.diff(zeros))))
        span = [float(zeros[31] - zeros[TRIM_CENTRE]), float(zeros[0] - zeros[TRIM_CENTRE])]
        gain = (curve.lead_at(centre[SIGN_BOUNDARY] + 5) - curve.lead_at(centre[SIGN_BOUNDARY] - 5)) / 10
        misfit = max(abs(every[t] - offsets[t]) for t in (15, 31)) / gain

        shifted = {}
        for tag in ("up", "down"):
            line = measure.Curve([s["vin_mv"] for _, s in tagged[tag]], [s["lead_ps"] for _, s in tagged[tag]],
                                 f"range {r} with lvl_{tag if tag == 'up' else 'dn'}")
            shifted[tag] = (line.input_at(thresholds) - centre).tolist()
            if line.extrapolated:
                notes.append(f"range {r}: {len(line.extrapolated)} boundaries with lvl_{tag} lie past the "
                             "measured inputs and follow the end slope")
        if curve.extrapolated:
            notes.append(f"range {r}: {len(curve.extrapolated)} boundaries lie past the measured inputs "
                         "and follow the end slope")

        predicted = [int(np.sum(s["lead_ps"] > thresholds)) for _, s in tagged["curve"]]
        measured = [int(sum(s["bits"])) for _, s in tagged["curve"]]
        disagree = sum(p != m for p, m in zip(predicted, measured))
        if disagree:
            notes.append(f"range {r}: {disagree} of {len(measured)} swept codes differ from the fitted curve")

        by_range[r] = {"range": r, "trims": REPORTED_TRIMS, "boundaries_mv": boundaries,
                       "trim_step_mv": step, "trim_range_mv": span, "up_mv": shifted["up"],
                       "down_mv": shifted["down"], "gain_ps_per_mv": gain, "trim_misfit_mv": misfit}
        figures[f"zero_r{r}_mv"] = float(centre[SIGN_BOUNDARY])
        figures[f"lsb_r{r}_mv"] = float(np.mean(np.diff(centre)))
        figures[f"trim_step_r{r}_mv"] = step
        figures[f"trim_low_r{r}_mv"] = span[1]
        figures[f"trim_high_r{r}_mv"] = span[0]
        figures[f"shift_up_r{r}_mv"] = float(shifted["up"][SIGN_BOUNDARY])
        figures[f"shift_down_r{r}_mv"] = float(shifted["down"][SIGN_BOUNDARY])

    inside = [s for s in pooled if TA_SPAN_PS[0] <= s["lead_ps"] <= TA_SPAN_PS[1]]
    if len(inside) < 3:
        raise BlockError("fewer than three conversions put 10 to 60 ps into the time amplifier")
    slope = float(np.polyfit([s["lead_ps"] for s in inside], [s["lead_amp_ps"] for s in inside], 1)[0])
    figures["time_amp_gain"] = slope
    figures["threshold_bracket_ps"] = width

    block = {"ranges": [{k: entry[k] for k in ("range", "trims", "boundaries_mv")} for entry in by_range],
             "trim_step_mv": [entry["trim_step_mv"] for entry in by_range],
             "trim_range_mv": [entry["trim_range_mv"] for entry in by_range]}
    shifts = {"up_mv": [entry["up_mv"] for entry in by_range], "down_mv": [entry["down_mv"] for entry in by_range]}
    return {"conversion": block, "level_shift": shifts, "time_amp_gain": slope,
            "thresholds_ps": thresholds.tolist()}, figures, notes


def hold_delays(vectors, vdd, chains):
    """Delay from each phase's rising edge at the chain to the opening of its track switch (ps)."""
    time = measure.vector(vectors, "time")
    delays = []
    for k in range(chains):
        rises = measure.crossings(time, measure.vector(vectors, f"v(p{k})"), vdd / 2)
        opens = measure.crossings(time, measure.vector(vectors, f"v(x{k}.xvtc.track_in)"), vdd / 2, rising=False)
        pairs = [measure.first_after(opens, t, t + 500e-12) for t in rises[2:]]
        values = [(o - t) for o, t in zip(pairs, rises[2:]) if o is not None]
        if not values:
            raise BlockError(f"chain {k}: no track switch opened within 500 ps of its phase edge")
        delays.append(float(np.median(values)) * 1e12)
    return delays


# CLOCK PATH

def clock_results(vectors, vdd, code_applied, period, hold_periods, hold_delays_ps):
    """Delay-code-to-phase map of buffer, delay line and dividers, with the figures of their review cases.

    code_applied[c] is the moment code c reaches the line's pins. hold_delays_ps[k] adds phase k's delay
    through the timing generator and the VTC clock to the track switch.
    """
    time = measure.vector(vectors, "time")
    half = vdd / 2
    pad = measure.vector(vectors, "v(pad_clk)")
    pad_level = float(np.median(pad))
    swing = float(np.percentile(pad, 95) - np.percentile(pad, 5))
    if swing < 0.05:
        raise BlockError(f"the clock pad swings only {swing * 1e3:.0f} mV")
    band = (pad_level - swing / 4, pad_level + swing / 4)
    line_in = measure.vector(vectors, "v(buffered)")
    line_out = measure.vector(vectors, "v(delayed)")
    rails = (0.3 * vdd, 0.7 * vdd)

    pad_edges = {rising: measure.hysteresis_crossings(time, pad, *band, rising) for rising in (True, False)}
    launched = {rising: measure.hysteresis_crossings(time, line_in, *rails, rising) for rising in (True, False)}
    landed = {rising: measure.hysteresis_crossings(time, line_out, *rails, rising) for rising in (True, False)}

    # code windows: a code takes effect when the latch opens at the next falling input edge
    starts = []
    for moment in code_applied:
        opening = measure.first_after(launched[False], moment)
        if opening is None:
            raise BlockError("the line's input stopped before the last code")
        starts.append(opening)
    starts = np.array(starts)

    edges = {}
    for rising in (True, False):
        first = launched[rising][0]
        # output edges before the first input edge belong to the operating point
        out = landed[rising][landed[rising] > first]
        count = min(out.size, launched[rising].size)
        delay = out[:count] - launched[rising][:count]
        if count < 10 or np.any(delay <= 0) or np.any(np.abs(np.diff(delay)) > period / 2):
            raise BlockError("the delay line's output edges do not pair with its input edges one to one")
        edges[rising] = (launched[rising][:count], delay)

    code_delay = {}
    clean = {}
    for rising in (True, False):
        values, flags = measure.code_delays(*edges[rising], starts, period, hold_periods)
        code_delay[rising], clean[rising] = values * 1e12, flags

    # sampling instant of sub-lane k: pad edge to line input, line at the code, divider, then to the switch
    buffer_delay = {}
    for rising in (True, False):
        pairs = [(measure.last_before(pad_edges[rising], t), t) for t in launched[rising]]
        values = [t - p for p, t in pairs if p is not None and t - p < period / 2]
        if not values:
            raise BlockError("no line input edge follows a clock pad edge within half a period")
        buffer_delay[rising] = float(np.median(values))
    codes = starts.size
    instants = np.zeros((4, codes))
    for k in range(4):
        phase = measure.crossings(time, measure.vector(vectors, f"v(p{k})"), half)
        phase = phase[phase > starts[0]]
        follows = {True: [], False: []}
        for t in phase:
            candidates = [(measure.last_before(landed[rising], t), rising) for rising in (True, False)]
            candidates = [(c, rising) for c, rising in candidates if c is not None]
            if candidates:
                out_time, rising = max(candidates)
                follows[rising].append(t - out_time)
        rising = len(follows[True]) >= len(follows[False])
        if len(follows[rising]) < 4 or follows[not rising]:
            raise BlockError(f"phase {k} does not follow one edge direction of the delay line")
        divider = float(np.median(follows[rising]))
        instants[k] = (buffer_delay[rising] + divider) * 1e12 + code_delay[rising] + hold_delays_ps[k]

    delay_ui = instants[0] / UI_PS
    phase_error = (instants - instants[0]) / UI_PS
    rising_steps = measure.steps_ui(code_delay[True])
    duty = 0.5 + (code_delay[False] - code_delay[True]) / (period * 1e12)

    # edges in flight while a code changes, in units of the mean step
    mean_step = (code_delay[True][-1] - code_delay[True][0]) / (codes - 1)
    displacement = np.zeros(codes)
    for rising in (True, False):
        launch_times, delays = edges[rising]
        for c in range(1, codes):
            caught = (launch_times < starts[c]) & (launch_times + delays > starts[c]) & (launch_times >= starts[c - 1])
            for d in delays[caught] * 1e12:
                moved = (d - code_delay[rising][c - 1]) / mean_step
                if abs(moved) > abs(displacement[c]):
                    displacement[c] = moved
    upper = rising_steps[33:62]

    figures = {"delay_code0_ps": float(code_delay[True][0]), "delay_code63_ps": float(code_delay[True][-1]),
               "delay_range_ui": float((code_delay[True][-1] - code_delay[True][0]) / UI_PS),
               "max_step_ui": float(rising_steps.max()), "min_step_ui": float(rising_steps.min()),
               "upper_max_step_ui": float(upper.max()), "upper_mean_step_ui": float(upper.mean()),
               "upper_steps_over_0p1": int(np.sum(upper > 0.1)),
               "max_duty_pct": float(100 * duty.max()), "min_duty_pct": float(100 * duty.min()),
               "max_phase_spacing_error_ui": float(np.max(np.abs(phase_error[1:]))),
               "carry_31_32_steps": float(displacement[32]),
               "max_inflight_steps": float(displacement[np.argmax(np.abs(displacement))]),
               "max_inflight_code": int(np.argmax(np.abs(displacement))),
               "unclean_codes": int(np.sum(~(clean[True] & clean[False])))}
    block = {"delay_ui": delay_ui.tolist(),
             "sublane_phase_ui": [float(np.mean(phase_error[k])) for k in range(4)],
             "sublane_delay_ui": (instants / UI_PS).tolist(),
             "delay_rising_ps": code_delay[True].tolist(), "delay_falling_ps": code_delay[False].tolist(),
             "duty_pct": (100 * duty).tolist()}
    return block, figures


def jitter_ps(buffer_noise_v, buffer_slew, stage_noise_v, stage_slew, line_stages):
    """Sampling jitter from the clock path: the buffer and every stage after it, each noise over its slew."""
    buffer = buffer_noise_v / buffer_slew
    stage = stage_noise_v / stage_slew
    return math.sqrt(buffer ** 2 + (line_stages + OTHER_STAGES) * stage ** 2) * 1e12
