import math

import numpy as np

from . import measure
from .measure import BlockError

TRIM_CENTRE = 16
REPORTED_TRIMS = [0, 15, 16, 31]
SIGN_BOUNDARY = 3
RANGES = 4
TA_SPAN_PS = (10.0, 60.0)
PROVISIONAL_THRESHOLDS_PS = 35.0 + 6.4 * (np.arange(7) - 3)   # the TDC's design centre and LSB in VTC lead
OTHER_STAGES = 8         # divider, timing generator and VTC clock buffer, counted as line stages
CODES = 64
UI_PS = 625.0


# CONVERSION

def tdc_thresholds(pooled):
    """Lead at each TDC stage's threshold, from the arbiter margins of the whole chain."""
    if not all(s.get("margins_ps") for s in pooled):
        raise BlockError("the TDC's arbiter inputs (s0 to s6, f0 to f6) were not probed, so its thresholds "
                         "can't be placed")
    thresholds, wrong, width, unreached = measure.thresholds_from_margins(
        [s["lead_ps"] for s in pooled], [s["margins_ps"] for s in pooled], [s["bits"] for s in pooled])
    notes = [f"TDC stage thresholds {', '.join(f'{t:.1f}' for t in thresholds)} ps of VTC lead, from the "
             f"arbiter margins; the arbiters' decision point is bracketed within {width:.2f} ps"]
    if unreached:
        notes.append(f"{unreached} TDC stages never met their threshold, which follows the other stages' line")
    if wrong > 0:
        notes.append(f"{wrong} arbiter decisions disagree with a single decision point")
    unsettled = sum(s["unsettled"] for s in pooled)
    if unsettled:
        notes.append(f"{unsettled} stage outputs were still between the rails at the bank clock edge")
    if np.any(np.diff(thresholds) <= 0):
        raise BlockError(f"the TDC thresholds do not rise stage by stage: {np.round(thresholds, 1).tolist()}")
    return thresholds, width, notes


def range_curves(pairs, thresholds):
    """Boundaries of every range at the measured trim codes, with the trim step and reach."""
    entries, figures, notes = [], {}, []
    for r in range(RANGES):
        own = [(slot, sample) for slot, sample in pairs if slot.range_ == r]
        sweep = [sample for slot, sample in own if slot.tag == "curve"]
        if not sweep:
            raise BlockError(f"range {r}: no sweep conversions")
        curve = measure.Curve([s["vin_mv"] for s in sweep], [s["lead_ps"] for s in sweep], f"range {r} at trim 16")
        by_trim = {}
        for slot, sample in own:
            if slot.tag == "trim":
                by_trim.setdefault(slot.trim, []).append(sample)
        offsets = measure.trim_offsets(curve, by_trim)
        offsets[TRIM_CENTRE] = (0.0, 0.0)
        missing = [t for t in REPORTED_TRIMS if t not in offsets]
        if missing:
            raise BlockError(f"range {r}: trim codes {missing} were not measured")
        boundaries = np.array([curve.input_at(thresholds, *offsets[t]) for t in REPORTED_TRIMS])
        if np.any(np.diff(boundaries, axis=1) <= 0):
            raise BlockError(f"range {r}: the boundaries do not rise with the code")
        zeros = dict(zip(REPORTED_TRIMS, boundaries[:, SIGN_BOUNDARY]))
        if not (zeros[0] > zeros[15] and zeros[16] > zeros[31]):
            raise BlockError(f"range {r}: the sign boundary does not fall as the trim code rises "
                             f"({', '.join(f'trim {t}: {z:.1f} mV' for t, z in zeros.items())})")

        # A carry from 15 to 16 that moves the boundary the wrong way is a real trim nonlinearity, and
        # the model follows the measured codes through it, so it is reported rather than refused.
        if zeros[16] >= zeros[15]:
            notes.append(f"range {r}: the trim's 15 to 16 carry moves the sign boundary up by "
                         f"{zeros[16] - zeros[15]:.1f} mV, not down")
        step = max(zeros[15] - zeros[16], (zeros[0] - zeros[15]) / 15, (zeros[16] - zeros[31]) / 15)
        reach = [float(zeros[31] - zeros[16]), float(zeros[0] - zeros[16])]
        if curve.extrapolated:
            notes.append(f"range {r}: {len(curve.extrapolated)} boundaries lie past the swept inputs "
                         "and follow the end slope")
        if curve.read_past_ends:
            notes.append(f"range {r}: {len(curve.read_past_ends)} trim conversions read past the swept inputs, "
                         f"out to {max(curve.read_past_ends, key=abs):.0f} mV on the end slope")
        scales = [offsets[t][1] for t in (0, 15, 31)]
        entries.append({"range": r, "trims": REPORTED_TRIMS, "boundaries_mv": boundaries.tolist(),
                        "trim_step_mv": float(step), "trim_range_mv": reach, "curve": curve, "offsets": offsets})
        centre = boundaries[REPORTED_TRIMS.index(TRIM_CENTRE)]
        figures[f"zero_r{r}_mv"] = float(centre[SIGN_BOUNDARY])
        figures[f"lsb_r{r}_mv"] = float(np.mean(np.diff(centre)))
        figures[f"trim_step_r{r}_mv"] = float(step)
        figures[f"trim_low_r{r}_mv"] = reach[1]
        figures[f"trim_high_r{r}_mv"] = reach[0]
        figures[f"trim_scale_r{r}"] = float(max(scales, key=abs))
    notes.append("trim step: the 15 to 16 carry is measured, the other steps are the mean over each half")
    return entries, figures, notes


def dither_inputs(curve, count=12):
    """Inputs whose trim-16 leads spread evenly from below the TDC's first stage to above its last, on a
    step off the stage spacing."""
    low, high = PROVISIONAL_THRESHOLDS_PS[0] - 10, PROVISIONAL_THRESHOLDS_PS[-1] + 10
    return curve.input_at(np.linspace(low, high, count), boundary=False).tolist()


def calibrated_trim(entry, level_mv):
    """Trim code that the logic's search keeps on a range whose sign boundary is linear in the code between
    the measured codes, as the model's is, with a cal-mode input of level_mv at every code.

    The search sets the trim bits from the top down and clears a bit when the code reaches 4. A search
    rather than an inverse of the boundary, because a carry that moves the boundary the wrong way folds it.
    """
    zeros = np.array(entry["boundaries_mv"])[:, SIGN_BOUNDARY]
    trims = np.array(entry["trims"], dtype=float)
    trim = 0
    for bit in range(4, -1, -1):
        trim |= 1 << bit
        if level_mv > np.interp(trim, trims, zeros):
            trim &= ~(1 << bit)
    return trim


def cal_levels(pairs, entries):
    """Input held in cal mode, as the data-mode input that converts to the same lead, for each range and
    trim code at which cal was converted."""
    levels = {}
    for slot, sample in pairs:
        if slot.tag != "cal":
            continue
        entry = entries[slot.range_]
        level = measure.equivalent_input(entry["curve"], entry["offsets"], slot.trim, sample["lead_ps"])
        levels.setdefault(slot.range_, {}).setdefault(slot.trim, []).append(level)
    missing = [r for r in range(RANGES) if TRIM_CENTRE not in levels.get(r, {})]
    if missing:
        raise BlockError(f"ranges {missing} have no conversion in cal mode at trim {TRIM_CENTRE}")
    table = {r: {t: float(np.mean(v)) for t, v in sorted(by_trim.items())} for r, by_trim in sorted(levels.items())}
    for r, by_trim in table.items():
        if not all(np.isfinite(v) for v in by_trim.values()):
            raise BlockError(f"range {r}: a cal-mode input is not finite ({by_trim})")
    return table


def kept_range(entries):
    """The range that calibration keeps: its trim can reach zero and its trim-16 boundary lies nearest zero."""
    def zero(entry, trim):
        return entry["boundaries_mv"][REPORTED_TRIMS.index(trim)][SIGN_BOUNDARY]

    reachable = [e for e in entries if zero(e, 31) <= 0 <= zero(e, 0)] or entries
    return min(reachable, key=lambda e: (abs(zero(e, TRIM_CENTRE)), e["range"]))["range"]


def level_shifts(pairs, thresholds, curve):
    """Move of each boundary when lvl_up or lvl_dn alone is asserted, against the trim-16 curve."""
    notes, shifts = [], {}
    centre = curve.input_at(thresholds)
    for tag, pin in (("up", "lvl_up"), ("down", "lvl_dn")):
        own = [s for slot, s in pairs if slot.tag == tag]
        line = measure.Curve([s["vin_mv"] for s in own], [s["lead_ps"] for s in own], f"{pin} asserted")
        shifts[tag] = (line.input_at(thresholds) - centre).tolist()
        if line.extrapolated:
            notes.append(f"{len(line.extrapolated)} boundaries with {pin} lie past the measured inputs and "
                         "follow the end slope")
    if min(shifts["up"]) <= 0 or max(shifts["down"]) >= 0:
        raise BlockError(f"lvl_up moved the boundaries by {min(shifts['up']):.1f} mV at least and lvl_dn by "
                         f"{max(shifts['down']):.1f} mV at most: up must be positive and down negative")
    return shifts, notes


def time_amp_gain(pooled):
    inside = [s for s in pooled if TA_SPAN_PS[0] <= s["lead_ps"] <= TA_SPAN_PS[1]]
    if len(inside) < 3:
        raise BlockError("fewer than three conversions put 10 to 60 ps into the time amplifier")
    return float(np.polyfit([s["lead_ps"] for s in inside], [s["lead_amp_ps"] for s in inside], 1)[0])


def conversion_results(curve_pairs, shift_pairs, shift_range):
    """Block data of the conversion chain: curves of every range, and the level shifts at one range.

    The TDC's thresholds and the time amplifier's gain come from the full chain of the level-shift run,
    without its conversions in cal mode.
    """
    pooled = [s for slot, s in shift_pairs if slot.tag != "cal"]
    if not pooled or not curve_pairs:
        raise BlockError("no conversion was measured")
    thresholds, width, notes = tdc_thresholds(pooled)
    entries, figures, more = range_curves(curve_pairs, thresholds)
    notes += more
    cal = cal_levels(curve_pairs + [(slot, s) for slot, s in shift_pairs if slot.tag == "cal"], entries)
    notes.append("cal-mode input, ranges 0 to 3: " + " ".join(f"{cal[r][TRIM_CENTRE]:+.2f}" for r in range(RANGES))
                 + f" mV at trim {TRIM_CENTRE}" + "".join(
                     f"; range {r}: " + ", ".join(f"{v:+.2f} mV at trim {t}" for t, v in by_trim.items()
                                                  if t != TRIM_CENTRE)
                     for r, by_trim in cal.items() if len(by_trim) > 1)
                 + " (the data-mode input that converts to the same lead)")
    shifts, more = level_shifts(shift_pairs, thresholds, entries[shift_range]["curve"])
    notes += more
    notes.append(f"level shifts measured at range {shift_range} and used at every range")
    gain = time_amp_gain(pooled)
    kept = entries[shift_range]
    zero = kept["boundaries_mv"][REPORTED_TRIMS.index(TRIM_CENTRE)][SIGN_BOUNDARY]
    # a boundary past the swept inputs takes the slope at the nearest one, as the curve's inverse does
    curve = kept["curve"]
    vtc_gain = float(curve.spline(min(max(zero, curve.vin[0]), curve.vin[-1]), 1))
    if vtc_gain <= 0:
        raise BlockError(f"the VTC's lead falls with the input at its sign boundary ({vtc_gain:.3f} ps/mV)")
    figures.update({"shift_up_mv": shifts["up"][SIGN_BOUNDARY], "shift_down_mv": shifts["down"][SIGN_BOUNDARY],
                    "shift_range": shift_range, "time_amp_gain": gain, "vtc_gain_ps_per_mv": vtc_gain,
                    "threshold_bracket_ps": width})
    figures.update({f"cal_r{r}_mv": cal[r][TRIM_CENTRE] for r in range(RANGES)})
    figures.update({"cal_kept_mv": cal[shift_range][TRIM_CENTRE], "cal_kept_trim": TRIM_CENTRE})
    for t, level in cal[shift_range].items():
        if t != TRIM_CENTRE:
            figures.update({"cal_kept_mv": level, "cal_kept_trim": t})
    ranges = [{**{k: e[k] for k in ("range", "trims", "boundaries_mv")},
               "cal_trims": list(cal[e["range"]]), "cal_mv": list(cal[e["range"]].values())} for e in entries]
    block = {"conversion": {"ranges": ranges,
                            "trim_step_mv": [e["trim_step_mv"] for e in entries],
                            "trim_range_mv": [e["trim_range_mv"] for e in entries]},
             "level_shift": {"up_mv": shifts["up"], "down_mv": shifts["down"]},
             "time_amp_gain": gain, "vtc_gain_ps_per_mv": vtc_gain, "tdc_thresholds_ps": thresholds.tolist()}
    return block, figures, notes


def hold_delay(vectors, vdd):
    """Delay from phase 0's rising edge at the chain to the opening of its track switch (ps)."""
    time = measure.vector(vectors, "time")
    rises = measure.crossings(time, measure.vector(vectors, "v(p0)"), vdd / 2)
    opens = measure.crossings(time, measure.vector(vectors, "v(x0.xvtc.track_in)"), vdd / 2, rising=False)
    values = []
    for t in rises[2:]:
        opened = measure.first_after(opens, t, t + 500e-12)
        if opened is not None:
            values.append(opened - t)
    if not values:
        raise BlockError("the track switch never opened within 500 ps of its phase edge")
    return float(np.median(values)) * 1e12


# CLOCK PATH

def arrivals(time, waves, launch, rising, vdd):
    """Times at which an edge launched into the line reaches each node of the chain in turn.

    Every stage inverts, so the edge alternates direction from node to node. A stage's output may
    cross its mid level a little before its input does when its input is slow, so each search starts
    50 ps before the previous arrival.
    """
    found, moment, direction = [], launch, rising
    for wave in waves:
        direction = not direction
        moment = measure.first_after(measure.crossings(time, wave, vdd / 2, direction), moment - 50e-12)
        if moment is None:
            return None
        found.append(moment)
    return np.array(found)


def line_stages(vectors, name, chain, launch_period, vdd, period, start):
    """Stage delays (ps) of one line for the rising and the falling input edge launched in a period."""
    time = measure.vector(vectors, "time")
    waves = [measure.vector(vectors, f"v(xline_{name}.{node})") for node in chain[1:-1]]
    waves.append(measure.vector(vectors, f"v(out_{name})"))
    line_in = measure.vector(vectors, f"v(in_{name})")
    stages = {}
    for rising in (True, False):
        moment = start + (launch_period + (0 if rising else 0.5)) * period - 0.25 * period
        launch = measure.first_after(measure.crossings(time, line_in, vdd / 2, rising), moment)
        if launch is None:
            raise BlockError(f"line {name}: no {'rising' if rising else 'falling'} input edge after "
                             f"{moment * 1e9:.2f} ns")
        reached = arrivals(time, waves, launch, rising, vdd)
        if reached is None:
            raise BlockError(f"line {name}: the edge launched at {launch * 1e9:.2f} ns did not reach the output "
                             "before the run ended")
        stages[rising] = np.diff(np.concatenate([[launch], reached])) * 1e12
    return stages


def loads(taps, chain, code):
    """Load cells switched in on each stage's output node at a code: cell k is in for codes above k."""
    return np.array([sum(1 for k, node in enumerate(taps) if node == out and k < code) for out in chain[1:]])


def stage_loads(taps, chain, code):
    """Each stage's loads at a code: on the node two before its output, one before, and its own output.
    The line's input carries no cell."""
    own = loads(taps, chain, code).tolist()
    padded = [0, 0] + own
    return [tuple(padded[i:i + 3]) for i in range(len(own))]


def composed_delays(measured, taps, chain, codes=CODES):
    """Line delay at every code from the stage delays of lines measured at a few codes.

    A stage's delay depends on the load on its own output and, through the edge it receives, on the
    loads of the two nodes before it. Each stage of each code is taken, in this order of preference,
    from a measured line with the same three loads at that stage; with the same last two; or with its
    own load on its input too, plus the mean difference that the same pair of loads made, for an edge
    of the same direction, wherever it was measured. A code that none of these covers is left NaN.
    """
    def direction(index, rising):
        return rising != (index % 2 == 0)

    by_stage = {}
    for code, stages in measured.items():
        for index, key in enumerate(stage_loads(taps, chain, code)):
            for rising in (True, False):
                by_stage.setdefault((index, rising), {}).setdefault(key, stages[rising][index])

    def settled(found, own):
        values = [v for k, v in found.items() if k[1:] == (own, own)]
        return float(np.mean(values)) if values else None

    # stages next to the line's ends drive or follow other cells, so only inner stages give differences
    steps = {}
    inner = range(3, len(chain) - 4)
    for (index, rising), found in by_stage.items():
        if index not in inner:
            continue
        for key, value in found.items():
            base = settled(found, key[2])
            if key[1] != key[2] and base is not None:
                steps.setdefault((key[1:], direction(index, rising)), []).append(value - base)
    step = {key: float(np.mean(values)) for key, values in steps.items()}

    delays = {True: np.zeros(codes), False: np.zeros(codes)}
    for code in range(codes):
        for index, key in enumerate(stage_loads(taps, chain, code)):
            for rising in (True, False):
                found = by_stage.get((index, rising), {})
                same = [v for k, v in found.items() if k[1:] == key[1:]]
                base = settled(found, key[2])
                moved = (key[1:], direction(index, rising))
                if key in found:
                    delays[rising][code] += found[key]
                elif same:
                    delays[rising][code] += float(np.mean(same))
                elif base is not None and moved in step:
                    delays[rising][code] += base + step[moved]
                else:
                    delays[rising][code] = np.nan
    return delays


def lane_holds(vectors, vdd):
    """Hold instants of the four chains in the lane path, as a fraction of a UI after the far-end clock source's
    edges, which fall on whole UI. The holds of one chain must agree within a tenth of a UI."""
    from .decks import HOLDS_FROM, UI

    time = measure.vector(vectors, "time")
    phases = []
    for k in range(4):
        holds = measure.crossings(time, measure.vector(vectors, f"v(xhold{k}.xvtc.track_in)"), vdd / 2, False)
        holds = holds[holds > HOLDS_FROM]
        if holds.size < 2:
            raise BlockError(f"the lane path's sub-lane {k} held {holds.size} times after "
                             f"{HOLDS_FROM * 1e9:.1f} ns, at least 2 needed")
        angles = 2 * np.pi * (holds / UI % 1.0)
        phase = float(np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi) % 1.0)
        spread = np.abs((holds / UI - phase + 0.5) % 1.0 - 0.5)
        if spread.max() > 0.1:
            raise BlockError(f"the lane path's sub-lane {k} holds spread by {spread.max():.2f} UI, not steady")
        phases.append(phase)
    return np.array(phases)


def full_swing_edges(time, wave, vdd):
    """Rising and falling mid-rail crossings of swings from below 20 % to above 80 % of the supply."""
    return {rising: measure.hysteresis_crossings(time, wave, 0.2 * vdd, 0.8 * vdd, rising) for rising in (True, False)}


def line_passage(time, line_in, out, vdd, period, name):
    """Latency of a line and the edges that it lost, counted over the run.

    Every full-swing input edge must leave the line as one full-swing output edge. The first output
    edge is the first input edge's, and the line is full from then on: edges launched after it are
    counted against the output edges one latency later (steady), and all edges together show what the
    line lost while its clock started (start-up). The latency is that of the last edge, which the run
    must outlast by half a period.
    """
    sent, left = full_swing_edges(time, line_in, vdd), full_swing_edges(time, out, vdd)
    if min(sent[True].size, sent[False].size) < 2:
        raise BlockError(f"line {name}: its input made {sent[True].size} full rising swings, no clock to count")
    total = int(sent[True].size + sent[False].size)
    if left[True].size == 0:
        return {"latency": None, "filled": None, "steady_lost": total, "startup_lost": 0}
    if left[True][0] <= sent[True][0]:
        raise BlockError(f"line {name}: the output rose at {left[True][0] * 1e9:.3f} ns, before its input")
    latency = left[True][-1] - sent[True][-1]
    last = max(sent[True][-1], sent[False][-1])
    if latency <= 0:
        raise BlockError(f"line {name}: its last input edge at {sent[True][-1] * 1e9:.3f} ns left no output edge")
    if last + latency + period / 2 > time[-1]:
        raise BlockError(f"line {name}: the run ends {(time[-1] - last) * 1e9:.2f} ns after the last input edge, "
                         f"within the line's latency of {(left[True][0] - sent[True][0]) * 1e9:.2f} ns")
    filled = left[True][0]
    counted = min(sent[r][sent[r] >= filled].min(initial=np.inf) for r in (True, False))
    steady = sum(abs(int(np.sum(sent[r] >= counted)) - int(np.sum(left[r] >= counted + latency - period / 4)))
                 for r in (True, False))
    everything = sum(abs(int(sent[r].size) - int(left[r].size)) for r in (True, False))
    return {"latency": latency, "filled": filled, "steady_lost": steady, "startup_lost": max(everything - steady, 0)}


def steady_stages(vectors, name, chain, filled, vdd, period, start):
    """Stage delays of a line averaged over the last MEASURED_PERIODS driven periods, which must all be
    launched after the moment given (the line full, or its code settled)."""
    from .decks import DRIVEN_PERIODS, MEASURED_PERIODS

    first = DRIVEN_PERIODS - MEASURED_PERIODS
    if start + (first - 0.25) * period < filled:
        raise BlockError(f"line {name}: the clock stops in period {DRIVEN_PERIODS}, before {MEASURED_PERIODS} "
                         f"periods launched after {filled * 1e9:.2f} ns could be measured")
    found = [line_stages(vectors, name, chain, first + k, vdd, period, start) for k in range(MEASURED_PERIODS)]
    return {rising: np.mean([f[rising] for f in found], axis=0) for rising in (True, False)}


def clock_results(vectors, lane, vdd, chain, taps, hold_delay_ps):
    """Delay-code-to-phase map of buffer, delay line and dividers, with the figures of their review cases.

    Each line runs at one code from the operating point: 0, 16, 48, 63, and 31 stepping to 32 (the
    carry). Its stage delays are taken once its first edge has left it, and a line passes the clock when
    it lost no edge over the run. Every code is the sum of its stages, each from a measured line
    (composed_delays). The lane path (lane) gives every sub-lane's hold at code 0.
    """
    from .decks import CARRY_AT, CARRY_FROM, CARRY_TO, CLOCK_START, LINES, PERIOD, UI

    time = measure.vector(vectors, "time")
    half = vdd / 2
    period_ps = PERIOD * 1e12
    measured, lost, passage = {}, [], {}
    for name, code in LINES.items():
        line_in = measure.vector(vectors, f"v(in_{name})")
        out = measure.vector(vectors, f"v(out_{name})")
        passage[name] = line_passage(time, line_in, out, vdd, PERIOD, name)
        if code is None:
            continue
        if passage[name]["latency"] is None or passage[name]["steady_lost"]:
            lost.append(code)
            continue
        measured[code] = steady_stages(vectors, name, chain, passage[name]["filled"], vdd, PERIOD, CLOCK_START)
    if 0 not in measured:
        raise BlockError(f"the delay line does not pass the clock even at code 0 "
                         f"({passage['c0']['steady_lost']} edges lost)")
    if passage["carry"]["latency"] is None:
        raise BlockError("the carry line passed no edge")
    change = measure.first_after(measure.crossings(time, measure.vector(vectors, "v(in_carry)"), half, False),
                                 CARRY_AT)
    if change is None:
        raise BlockError("the carry line's input stopped before its code step")
    measured[CARRY_TO] = steady_stages(vectors, "carry", chain, max(change, passage["carry"]["filled"]), vdd,
                                       PERIOD, CLOCK_START)
    code_delay = composed_delays(measured, taps, chain)

    # Codes from the lowest losing line up are never handed to training. Codes that no passing line
    # covers continue the last sixteen codes' mean step, and are counted.
    missing = np.isnan(code_delay[True]) | np.isnan(code_delay[False])
    first_missing = int(np.argmax(missing)) if missing.any() else CODES
    if missing.any():
        if missing[first_missing:].sum() != CODES - first_missing or first_missing < 17:
            raise BlockError(f"the measured lines leave codes {np.nonzero(missing)[0].tolist()[:8]} uncovered")
        for rising in (True, False):
            values = code_delay[rising]
            step = (values[first_missing - 1] - values[first_missing - 17]) / 16
            values[first_missing:] = values[first_missing - 1] + step * np.arange(1, CODES - first_missing + 1)
    usable = min([first_missing] + lost)

    # buffer and divider, from every passing line
    buffer_delay = {True: [], False: []}
    divider = {k: [] for k in range(4)}
    for name, code in LINES.items():
        if code in lost or passage[name]["latency"] is None:
            continue
        pad = measure.vector(vectors, f"v(pad_{name})")
        top, bottom = float(np.percentile(pad, 95)), float(np.percentile(pad, 5))
        level, swing = (top + bottom) / 2, top - bottom
        if swing < 0.05:
            raise BlockError(f"line {name}: the clock pad swings only {swing * 1e3:.0f} mV")
        line_in = measure.vector(vectors, f"v(in_{name})")
        out = measure.vector(vectors, f"v(out_{name})")
        for rising in (True, False):
            pads = measure.hysteresis_crossings(time, pad, level - swing / 4, level + swing / 4, rising)
            for t in measure.crossings(time, line_in, half, rising):
                source = measure.last_before(pads, t)
                if source is not None and t - source < PERIOD / 2:
                    buffer_delay[rising].append(t - source)
        # the divider's slave gives p0 and p2 and moves on the clock's rising edge, its master p1 and p3
        for k in range(4):
            rising = k % 2 == 0
            edges = measure.crossings(time, out, half, rising)
            for moment in measure.crossings(time, measure.vector(vectors, f"v(p{k}_{name})"), half):
                source = measure.last_before(edges, moment)
                if source is not None and moment - source < PERIOD:
                    divider[k].append(moment - source)
    for k in range(4):
        if not divider[k]:
            raise BlockError(f"phase {k} never rose after the delay line's output")
    if not buffer_delay[True] or not buffer_delay[False]:
        raise BlockError("no line input edge follows a clock pad edge within half a period")

    instants = np.zeros((4, CODES))
    for k in range(4):
        rising = k % 2 == 0
        instants[k] = (np.median(buffer_delay[rising]) + np.median(divider[k])) * 1e12 + code_delay[rising] \
            + hold_delay_ps
    # Whole UI of latency only decide which bit a sub-lane calls its own, so the model gets the instant
    # after the latest data transition. The wrap falls on a transition, where the sweep sees errors anyway.
    unwrapped = instants / (UI * 1e12)
    phase_error = unwrapped - unwrapped[0]
    sampled = unwrapped % 1.0
    # The model has no way to lose the clock, so codes that it can't use sample on a data transition,
    # which the training's phase sweep sees as errors.
    sampled[:, usable:] = 0.0
    delay_ui = sampled[0]
    rising_steps = measure.steps_ui(code_delay[True])
    duty = 0.5 + (code_delay[False] - code_delay[True]) / period_ps

    # carry: edges in flight when the step took effect, against the settled code, in mean steps
    mean_step = (code_delay[True][usable - 1] - code_delay[True][0]) / (usable - 1)
    moved = 0.0
    for rising in (True, False):
        launches = measure.crossings(time, measure.vector(vectors, "v(in_carry)"), half, rising)
        landings = measure.crossings(time, measure.vector(vectors, "v(out_carry)"), half, rising)
        landings = landings[landings > launches[0]]
        count = min(launches.size, landings.size)
        for launch, landing in zip(launches[:count], landings[:count]):
            if launch < change < landing:
                shift = ((landing - launch) * 1e12 - code_delay[rising][CARRY_FROM]) / mean_step
                if abs(shift) > abs(moved):
                    moved = shift

    # figures of the line itself come from usable codes only
    known = slice(0, usable)
    steps_known = rising_steps[:usable - 1]
    figures = {"delay_code0_ps": float(code_delay[True][0]),
               "delay_range_ui": float((code_delay[True][usable - 1] - code_delay[True][0]) / (UI * 1e12)),
               "max_step_ui": float(steps_known.max()), "min_step_ui": float(steps_known.min()),
               "max_duty_pct": float(100 * duty[known].max()), "min_duty_pct": float(100 * duty[known].min()),
               "max_phase_spacing_error_ui": float(np.max(np.abs(phase_error[1:, known]))),
               "carry_31_32_steps": float(moved),
               "clock_lost_from_code": int(min(lost)) if lost else CODES,
               "first_continued_code": usable,
               "lost_edges": int(sum(p["steady_lost"] for name, p in passage.items() if LINES[name] is not None)),
               "startup_lost_edges": int(sum(p["startup_lost"] for p in passage.values())),
               "carry_lost_edges": int(passage["carry"]["steady_lost"])}
    for name, code in LINES.items():
        if code is not None and passage[name]["latency"] is not None:
            figures[f"latency_code{code}_periods"] = float(passage[name]["latency"] / PERIOD)
    upper = rising_steps[33:usable - 1]
    if upper.size:
        figures.update({"upper_max_step_ui": float(upper.max()), "upper_mean_step_ui": float(upper.mean()),
                        "upper_steps_over_0p1": int(np.sum(upper > 0.1))})
    if usable == CODES:
        figures.update({"delay_code63_ps": float(code_delay[True][-1]), "duty_code63_pct": float(100 * duty[-1])})
    # The lane path at code 0 gives every sub-lane's hold after the far-end source edge, and the other
    # codes add their own line delay to it. The model subtracts the data pad's delay from the same edge.
    at_code0 = lane_holds(lane, vdd)
    from_source = np.zeros((4, CODES))
    for k in range(4):
        rising = k % 2 == 0
        from_source[k] = (at_code0[k] + (code_delay[rising] - code_delay[rising][0]) / (UI * 1e12)) % 1.0
    block = {"hold_after_source_ui": from_source.tolist(),
             "delay_ui": delay_ui.tolist(),
             "sublane_phase_ui": [float(np.mean(phase_error[k])) for k in range(4)],
             "sublane_delay_ui": sampled.tolist(), "unwrapped_delay_ui": unwrapped.tolist(),
             "delay_rising_ps": code_delay[True].tolist(), "delay_falling_ps": code_delay[False].tolist(),
             "duty_pct": (100 * duty).tolist(), "lines_losing_clock": sorted(lost),
             "lost_edges": {name: int(p["steady_lost"]) for name, p in passage.items()},
             "startup_lost_edges": {name: int(p["startup_lost"]) for name, p in passage.items()},
             "first_continued_code": usable}
    return block, figures


def delay_table(block):
    """Every code's delay, duty and step, as lines of text."""
    rising, falling = block["delay_rising_ps"], block["delay_falling_ps"]
    usable = block["first_continued_code"]
    rows = ["code  rising ps  falling ps  duty %  step UI"]
    for code in range(CODES):
        step = "" if code == 0 else f"{(rising[code] - rising[code - 1]) / UI_PS:8.4f}"
        mark = "" if code < usable else "  continued, not usable"
        rows.append(f"{code:4d}  {rising[code]:9.1f}  {falling[code]:10.1f}  {block['duty_pct'][code]:6.2f}  "
                    f"{step:>7}{mark}")
    return rows


# NOISE

def crossing_slews(vectors, vdd, stages, arbiter):
    """Slews (V/s) at mid-rail of the edges that carry a conversion: the VTC's start and stop rising, each
    time-amplifier stage in the direction its edge takes, and the falling latch node of the sign arbiter.
    A latch node that never fell takes the other's slew, as the arbiter is symmetric."""
    time = measure.vector(vectors, "time")
    half = vdd / 2
    slews = {name: measure.slew_at_edges(time, measure.vector(vectors, f"v(x0.{name})"), half, True)
             for name in ("start", "stop")}
    for node, kind in stages:
        slews[node] = measure.slew_at_edges(time, measure.vector(vectors, f"v(x0.xta.{node})"), half, kind == "rise")
    found = {}
    for side in ("a", "b"):
        try:
            found[side] = measure.slew_at_edges(time, measure.vector(vectors, f"v(x0.xtdc.{arbiter}.{side})"), half,
                                                False)
        except BlockError:
            pass
    if not found:
        raise BlockError(f"neither latch node of arbiter {arbiter} fell in any conversion")
    slews["arbiter_a"] = found.get("a", found.get("b"))
    slews["arbiter_b"] = found.get("b", found.get("a"))
    return slews


RAMP_SIDES = {"start": ("ramp_in", "start"), "stop": ("ramp_ref", "stop")}


def ramp_timings(vectors, moments, vdd, window, levels=None):
    """Release, crossing, level and slew of both ramps in each conversion at the given phase edges, with
    both held levels at that ramp's crossing. levels gives each side's trip point, else the threshold
    inverter's output marks the crossing. At ss_125C_1v71 the ramps finish their precharge only after
    the phase edge, so each ramp falls from its highest point before its crossing."""
    time = measure.vector(vectors, "time")
    held = {name: measure.vector(vectors, f"v(x0.xvtc.{name})") for name in ("held_in", "held_ref")}
    found = {side: [] for side in RAMP_SIDES}
    for moment in moments:
        for side, (ramp, output) in RAMP_SIDES.items():
            timing = measure.ramp_timing(time, measure.vector(vectors, f"v(x0.xvtc.{ramp})"),
                                         measure.vector(vectors, f"v(x0.{output})"), moment, window, vdd,
                                         None if levels is None else levels[side], from_peak=True)
            timing["held"] = tuple(float(np.interp(timing["crossing"], time, held[name]))
                                   for name in ("held_in", "held_ref"))
            found[side].append(timing)
    return found


def longest_ramps(timings):
    """The longest ramp of each side, whose current noise has the longest time to build up."""
    chosen = {}
    for side in RAMP_SIDES:
        rows = timings.get(side) or []
        if not rows:
            raise BlockError(f"no {side} ramp was timed")
        chosen[side] = max(rows, key=lambda row: row["duration"])
    return chosen


def stage_timings(vectors, moments, vdd, window, stages, inputs):
    """Each time-amplifier stage's edge in each conversion, from the start of its output's swing to its
    mid-rail crossing, with its input's level there. A rising output is timed as its mirror image."""
    time = measure.vector(vectors, "time")
    found = {}
    for node, kind in stages:
        if node not in inputs:
            raise BlockError(f"the input of time-amplifier stage {node} is not known")
        wave = measure.vector(vectors, f"v(x0.xta.{node})")
        driver = measure.vector(vectors, inputs[node])
        if kind == "rise":
            wave = vdd - wave
        for moment in moments:
            timing = measure.ramp_timing(time, wave, wave, moment, window, vdd, level=vdd / 2, from_peak=True)
            timing["input"] = float(np.interp(timing["crossing"], time, driver))
            found.setdefault(node, []).append(timing)
    return found


def longest_edges(edges):
    """The longest edge of each stage over the conversions."""
    if not edges or any(not rows for rows in edges.values()):
        raise BlockError("a time-amplifier stage has no timed edge")
    return {node: max(rows, key=lambda row: row["duration"]) for node, rows in edges.items()}


def stage_inputs(longest, stages, vdd):
    """Input level of each kind of stage as its output crosses mid-rail: the median over the longest
    edges of its stages."""
    levels = {}
    for kind in ("fall", "rise"):
        own = [longest[node]["input"] for node, k in stages if k == kind and node in longest]
        if not own:
            raise BlockError(f"no {kind} stage of the time amplifier was timed")
        levels[kind] = float(np.median(own))
    return levels


def stage_noise(longest, stages, currents, levels):
    """Jitter (s) that each time-amplifier stage adds to its edge: the current noise of its kind, held at
    its crossing, integrated over that stage's own longest edge, over its current there."""
    jitters = {}
    for node, kind in stages:
        if node not in longest or kind not in currents:
            raise BlockError(f"time-amplifier stage {node} has no edge or no {kind} current noise")
        current = levels.get(f"current_{kind}")
        if current is None:
            raise BlockError(f"the {kind} stage's current at its crossing was not printed")
        frequency, density = currents[kind]
        jitters[node] = measure.ramp_jitter(frequency, density, longest[node]["duration"], current)
    return jitters


def ramp_noise(ramps, currents, levels, reset_v):
    """Jitter (s) of each ramp's crossing: its current noise integrated over its own duration, and the
    reset noise that its precharge leaves on it, over its slew at the crossing.

    ramps holds each side's timing (duration, slew) from the transient, taken to the trip point of the
    noise run, currents each side's (frequency, density) of the noise current into the ramp node, and
    levels the ramp current that the noise run printed at that trip point.
    """
    parts = {}
    for side in RAMP_SIDES:
        if side not in ramps or side not in currents or side not in reset_v:
            raise BlockError(f"the {side} ramp's timing, current noise or reset noise was not measured")
        timing = ramps[side]
        current = levels.get(f"current_{side}")
        if current is None:
            raise BlockError(f"the {side} ramp's current at its crossing was not printed")
        frequency, density = currents[side]
        parts[side] = {"current_s": measure.ramp_jitter(frequency, density, timing["duration"], current),
                       "reset_s": reset_v[side] / timing["slew"], "duration_s": timing["duration"],
                       "current_a": current, "capacitance_f": current / timing["slew"]}
    return parts


def noise_terms(spectra, track_gain, slews, vtc_gain_ps_per_mv, ta_gain, ramps, amplifier):
    """Input-referred rms noise (mV) of each part of the chain.

    The hold term is the track-mode noise across the hold capacitors over the tracking gain. The ramp
    term takes the jitters of ramp_noise for both ramps and adds their threshold inverters' own noise,
    and the time amplifier's term adds the jitters of stage_noise over its stages. The threshold
    inverters and the arbiter are voltage noise at a crossing over that node's slew. The ramps' jitter
    is a jitter of the VTC lead and goes through the VTC's gain, the time amplifier's stages and the
    arbiter's are jitters of the amplified lead and go through both gains.
    """
    if track_gain <= 0 or vtc_gain_ps_per_mv <= 0 or ta_gain <= 0:
        raise BlockError("the tracking, VTC and time-amplifier gains must be positive to refer the noise")
    needed = ["held", "start", "stop", "arbiter_a", "arbiter_b"]
    missing = [name for name in needed if name not in spectra]
    missing += [name for name in ["start", "stop", "arbiter_a", "arbiter_b"] if name not in slews]
    missing += [f"{side} ramp" for side in RAMP_SIDES if side not in ramps]
    if not amplifier:
        missing.append("time amplifier")
    if missing:
        raise BlockError(f"the noise of {', '.join(sorted(set(missing)))} was not measured")
    if any(not value > 0 for value in slews.values()):
        raise BlockError("a crossing has no slew, so its noise can't be turned into time")
    for side in RAMP_SIDES:
        if not all(math.isfinite(ramps[side][part]) and ramps[side][part] >= 0 for part in ("current_s", "reset_s")):
            raise BlockError(f"the {side} ramp's jitter is not a finite, non-negative time")
    if not all(math.isfinite(value) and value >= 0 for value in amplifier.values()):
        raise BlockError("a time-amplifier stage's jitter is not a finite, non-negative time")

    def jitter(*names):
        return math.sqrt(sum((spectra[name] / slews[name]) ** 2 for name in names)) * 1e12

    def ramp_part(part):
        return math.sqrt(sum(ramps[side][part] ** 2 for side in RAMP_SIDES)) * 1e12

    times = {"ramp_current": ramp_part("current_s"), "ramp_reset": ramp_part("reset_s"),
             "ramp_inverter": jitter("start", "stop"),
             "ta": math.sqrt(sum(value ** 2 for value in amplifier.values())) * 1e12,
             "arbiter": jitter("arbiter_a", "arbiter_b")}
    times["ramp"] = math.sqrt(times["ramp_current"] ** 2 + times["ramp_reset"] ** 2 + times["ramp_inverter"] ** 2)
    terms = {"hold": spectra["held"] / track_gain * 1e3,
             "ramp": times["ramp"] / vtc_gain_ps_per_mv,
             "ta": times["ta"] / (ta_gain * vtc_gain_ps_per_mv),
             "arbiter": times["arbiter"] / (ta_gain * vtc_gain_ps_per_mv)}
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms, total, times


def jitter_ps(buffer_noise_v, buffer_slew, stage_noise_v, stage_slew, line_stages):
    """Sampling jitter from the clock path: the buffer and every stage after it, each noise over its slew."""
    buffer = buffer_noise_v / buffer_slew
    stage = stage_noise_v / stage_slew
    return math.sqrt(buffer ** 2 + (line_stages + OTHER_STAGES) * stage ** 2) * 1e12
