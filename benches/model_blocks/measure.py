import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

UI_PS = 625.0
STAGES = 7


class BlockError(Exception):
    pass


# READERS

def read_raw(path):
    """Vectors of an ngspice binary or ascii raw file with one real plot, by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise BlockError(f"raw file {path} can't be read: {error}")
    names, count, points, body, binary = [], None, None, None, None
    position = 0
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            raise BlockError(f"raw file {path} ends inside its header")
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags" and "complex" in value.lower():
            raise BlockError(f"raw file {path} holds complex data")
        elif key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            for _ in range(count or 0):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise BlockError(f"raw file {path} has a garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            body = data[position:]
            break
    if body is None or not count or points is None or len(names) != count:
        raise BlockError(f"raw file {path} has no complete header")

    if binary:
        if len(body) < 8 * count * points:
            raise BlockError(f"raw file {path} holds {len(body) // 8} values, {count * points} expected")
        table = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        tokens = body.decode("latin-1").split()
        if len(tokens) != (count + 1) * points:
            raise BlockError(f"raw file {path} holds {len(tokens)} fields, {(count + 1) * points} expected")
        try:
            table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError:
            raise BlockError(f"raw file {path} holds a value that is not a number")
    vectors = {name: table[:, j].copy() for j, name in enumerate(names)}
    if "time" in vectors and np.any(np.diff(vectors["time"]) < 0):
        raise BlockError(f"raw file {path} has time running backwards")
    return vectors


def merged_runs(first, second):
    """Two transient runs of the same span on the union of their time points. Each wave is linear between
    its own points, so resampling it on a superset of them changes none of its crossings."""
    shared = (set(first) & set(second)) - {"time"}
    if shared:
        raise BlockError(f"both runs hold {sorted(shared)[0]}")
    times = [vector(run, "time") for run in (first, second)]
    if abs(times[0][-1] - times[1][-1]) > 1e-12 or abs(times[0][0] - times[1][0]) > 1e-12:
        raise BlockError("the two runs do not span the same time")
    union = np.union1d(*times)
    merged = {"time": union}
    for run, time in zip((first, second), times):
        for name, values in run.items():
            if name != "time":
                merged[name] = np.interp(union, time, values)
    return merged


def vector(vectors, name):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise BlockError(f"no vector {name} in the simulation output")


def figures(text):
    """The 'name = number' lines of an ngspice log, last value of each name."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found[match.group(1).lower()] = value
    return found


# WAVEFORMS

def crossings(time, wave, level, rising=True):
    """Times at which the wave crosses the level in the given direction, linearly interpolated."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, moment, before=math.inf):
    later = times[(times > moment) & (times < before)]
    return float(later[0]) if later.size else None


def last_before(times, moment):
    earlier = times[times < moment]
    return float(earlier[-1]) if earlier.size else None


# CONVERSION SAMPLES

def conversion_sample(vectors, chain, moment, vdd, window, light=False, cal=False):
    """One conversion of one chain whose phase edge came at the given moment (en rises a few gates later).

    Returns the input held (pad less vref at the track switch opening, mV), the VTC lead and the
    amplified lead (stop less start, ps) and the seven stage decisions read at the first bank clock
    edge after the window closes (en falling), which must come before the next window opens. In cal
    mode the cal switch holds vref, and its opening is taken instead.
    """
    time = vector(vectors, "time")
    half = vdd / 2
    prefix = f"v(x{chain}."
    switch = "track_cal" if cal else "track_in"
    hold = first_after(crossings(time, vector(vectors, f"{prefix}xvtc.{switch})"), half, rising=False),
                       moment - 100e-12, moment + window)
    if hold is None:
        raise BlockError(f"chain {chain}: the {'cal' if cal else 'track'} switch never opened after "
                         f"{moment * 1e9:.3f} ns")
    difference = vector(vectors, "v(pad)") - vector(vectors, "v(vref)")
    held = float(np.interp(hold, time, difference)) * 1e3

    edges = {}
    for name in ("start", "stop", "start_amp", "stop_amp"):
        edges[name] = first_after(crossings(time, vector(vectors, f"{prefix}{name})"), half), moment, moment + window)
        if edges[name] is None:
            raise BlockError(f"chain {chain}: no {name} edge in the conversion at {moment * 1e9:.3f} ns")

    sample = {"moment_ns": moment * 1e9, "vin_mv": held,
              "lead_ps": (edges["stop"] - edges["start"]) * 1e12,
              "lead_amp_ps": (edges["stop_amp"] - edges["start_amp"]) * 1e12,
              "bits": None, "unsettled": 0, "margins_ps": None, "hold_delay_ps": (hold - moment) * 1e12}
    if light:
        return sample

    # The bank clock follows the window's end through the timing generator's delay, which at ss puts it
    # just past the next phase edge. A span of four UI from the phase edge then holds the previous
    # conversion's clock and misses this one's, so the edge is sought from this window's end to the next.
    enable = vector(vectors, prefix + "en)")
    closed = first_after(crossings(time, enable, half, rising=False), moment, moment + window)
    if closed is None:
        raise BlockError(f"chain {chain}: the window of the conversion at {moment * 1e9:.3f} ns never closed")
    reopened = first_after(crossings(time, enable, half), closed)
    limit = math.inf if reopened is None else reopened
    clocks = [first_after(crossings(time, vector(vectors, f"{prefix}{name})"), half), closed, limit)
              for name in ("clk_a", "clk_b")]
    clocks = [c for c in clocks if c is not None]
    if not clocks:
        raise BlockError(f"chain {chain}: no bank clock edge between the end of the window at "
                         f"{closed * 1e9:.3f} ns and the next window")
    capture = min(clocks)
    levels = np.array([np.interp(capture, time, vector(vectors, f"{prefix}q{k})")) for k in range(STAGES)])

    # arrival of stop over start at each arbiter, where the TDC's lines are probed
    margins = None
    if f"{prefix}xtdc.s0)" in vectors and f"{prefix}xtdc.f0)" in vectors:
        margins = []
        for k in range(STAGES):
            start = first_after(crossings(time, vector(vectors, f"{prefix}xtdc.s{k})"), half), moment, capture)
            stop = first_after(crossings(time, vector(vectors, f"{prefix}xtdc.f{k})"), half), moment, capture)
            margins.append(None if start is None or stop is None else (stop - start) * 1e12)
    return {"margins_ps": margins,"moment_ns": moment * 1e9, "vin_mv": held,
            "lead_ps": (edges["stop"] - edges["start"]) * 1e12,
            "lead_amp_ps": (edges["stop_amp"] - edges["start_amp"]) * 1e12,
            "bits": [int(v > half) for v in levels],
            "unsettled": int(np.sum(np.abs(levels - half) < 0.3 * vdd)),
            "hold_delay_ps": (hold - moment) * 1e12,
            "capture_ps": (capture - moment) * 1e12}


def thresholds_from_margins(leads, margins, bits):
    """Lead at which each TDC stage turns, from the arrival margin at its arbiter.

    The margin (stop less start at the arbiter inputs) is continuous in the lead, so each stage's
    threshold is the lead at which its margin meets the arbiters' own decision point. That point is
    common to the seven identical arbiters and is found from every decision pooled.
    """
    leads = np.asarray(leads, dtype=float)
    margins = np.array([[np.nan if m is None else m for m in row] for row in margins], dtype=float)
    bits = np.asarray(bits, dtype=int)
    if margins.shape != (leads.size, STAGES) or bits.shape != margins.shape:
        raise BlockError("arbiter margins need seven values a conversion")
    known = np.isfinite(margins)
    pooled = margins[known]
    decided = bits[known]
    if decided.all() or not decided.any():
        raise BlockError("the arbiters decided one way in every conversion")
    order = np.argsort(pooled)
    pooled, decided = pooled[order], decided[order]
    ones_below = np.concatenate([[0], np.cumsum(decided)])
    zeros_above = np.concatenate([[0], np.cumsum((1 - decided)[::-1])])[::-1]
    errors = ones_below + zeros_above
    best = np.nonzero(errors == errors.min())[0]
    low = pooled[max(best[0] - 1, 0)]
    high = pooled[min(best[-1], pooled.size - 1)]
    point = (low + high) / 2

    thresholds = np.full(STAGES, np.nan)
    for k in range(STAGES):
        use = known[:, k]
        x, y = leads[use], margins[use, k]
        below = np.nonzero(y < point)[0]
        above = np.nonzero(y >= point)[0]
        if below.size == 0 or above.size == 0:
            continue
        nearest = np.concatenate([below[np.argsort(point - y[below])[:3]], above[np.argsort(y[above] - point)[:3]]])
        slope, intercept = np.polyfit(x[nearest], y[nearest], 1)
        if slope <= 0:
            raise BlockError(f"TDC stage {k}: the arbiter margin does not grow with the lead")
        thresholds[k] = (point - intercept) / slope

    # a stage that no conversion could reach follows the others' straight line, as the Vernier lines are uniform
    found = np.isfinite(thresholds)
    if found.sum() < 3:
        raise BlockError(f"only {int(found.sum())} TDC stages were brought to their thresholds")
    line = np.polyfit(np.nonzero(found)[0], thresholds[found], 1)
    thresholds[~found] = np.polyval(line, np.nonzero(~found)[0])
    return thresholds, int(errors.min()), float(high - low), int((~found).sum())


class Curve:
    """Lead against held input for one setting, from a few conversions, and its inverse."""

    def __init__(self, vin_mv, lead_ps, name):
        vin = np.asarray(vin_mv, dtype=float)
        lead = np.asarray(lead_ps, dtype=float)
        if vin.size < 4 or vin.shape != lead.shape:
            raise BlockError(f"{name}: at least four conversions are needed, {vin.size} given")
        order = np.argsort(vin)
        vin, lead = vin[order], lead[order]
        if np.any(np.diff(vin) <= 0):
            raise BlockError(f"{name}: two conversions held the same input")
        if np.any(np.diff(lead) <= 0):
            raise BlockError(f"{name}: the lead does not rise with the input "
                             f"({', '.join(f'{v:.0f} mV: {l:.1f} ps' for v, l in zip(vin, lead))})")
        self.name = name
        self.vin, self.lead = vin, lead
        # A shape-preserving cubic, because the lead flattens towards the ends of the swept inputs,
        # where a plain cubic spline overshoots between conversions that do rise.
        self.spline = PchipInterpolator(vin, lead)
        self.grid = np.linspace(vin[0], vin[-1], 4001)
        self.grid_lead = self.spline(self.grid)
        if np.any(np.diff(self.grid_lead) <= 0):
            raise BlockError(f"{name}: the fitted lead is not monotonic between conversions")
        # Boundaries looked up past the swept inputs, which the model then takes on the end slope, and
        # apart from them the conversions of other settings read through the curve past its ends.
        self.extrapolated = []
        self.read_past_ends = []

    def lead_at(self, vin_mv):
        return float(self.spline(vin_mv))

    def input_at(self, lead_ps, shift_mv=0.0, scale=0.0, boundary=True):
        """Held input at which the curve, moved by a trim's input shift shift_mv + scale * input, reaches
        each lead.

        Past the swept inputs the result follows the slope of the last two conversions at that end, and
        is listed in extrapolated for a boundary of the model, or in read_past_ends for a measured
        conversion read through the curve.
        """
        if not 1.0 + scale > 0:
            raise BlockError(f"{self.name}: a trim that scales the input by {1.0 + scale:.3f} folds the curve back")
        lead_ps = np.atleast_1d(np.asarray(lead_ps, dtype=float))
        result = np.interp(lead_ps, self.grid_lead, self.grid)
        ends = ((lead_ps < self.grid_lead[0], 0, 1), (lead_ps > self.grid_lead[-1], -1, -2))
        for outside, last, before in ends:
            if outside.any():
                slope = (self.lead[last] - self.lead[before]) / (self.vin[last] - self.vin[before])
                result[outside] = self.grid[last] + (lead_ps[outside] - self.grid_lead[last]) / slope
                (self.extrapolated if boundary else self.read_past_ends).extend(result[outside].tolist())
        return (result - shift_mv) / (1.0 + scale)


def trim_offsets(curve, samples_by_trim):
    """Input shift of each trim code against the trim-16 curve, as an offset and a scale of the input.

    A trim code steps the held reference by a ratio of capacitors, which moves the input at which each
    lead is reached. The step still varies a little with the input, so each code is measured at two inputs
    and the shift is taken as linear in the input.
    """
    offsets = {}
    for trim, samples in samples_by_trim.items():
        if len(samples) != 2:
            raise BlockError(f"trim code {trim} needs two conversions, {len(samples)} given")
        (v1, u1), (v2, u2) = [(s["vin_mv"], float(curve.input_at(s["lead_ps"], boundary=False)[0]))
                              for s in samples]
        if abs(v2 - v1) < 1:
            raise BlockError(f"trim code {trim}: both conversions held the same input")
        scale = ((u2 - v2) - (u1 - v1)) / (v2 - v1)
        offsets[trim] = ((u1 - v1) - scale * v1, scale)
    return offsets


def equivalent_input(curve, offsets, trim, lead_ps):
    """Data-mode input that gives a lead at a trim code, through the curve moved by the measured trim codes
    on either side, linear in the code between them as the model's boundaries are."""
    measured = sorted(offsets)
    if not measured[0] <= trim <= measured[-1]:
        raise BlockError(f"{curve.name}: trim code {trim} lies outside the measured codes {measured}")
    if trim in offsets:
        return float(curve.input_at(lead_ps, *offsets[trim], boundary=False)[0])
    below = max(t for t in measured if t < trim)
    above = min(t for t in measured if t > trim)
    low, high = (float(curve.input_at(lead_ps, *offsets[t], boundary=False)[0]) for t in (below, above))
    return low + (high - low) * (trim - below) / (above - below)


# CLOCK PATH

def steps_ui(delay_ps):
    return np.diff(np.asarray(delay_ps, dtype=float)) / UI_PS


def integrated_noise(frequency, density):
    """RMS of a noise density (V/sqrt(Hz)) over the given frequency points, trapezoidal in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or density.shape != frequency.shape or np.any(np.diff(frequency) <= 0):
        raise BlockError("a noise density needs at least two rising frequency points")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BlockError("the noise density holds a negative or non-finite value")
    return float(math.sqrt(np.trapezoid(density ** 2, frequency)))


def hysteresis_crossings(time, wave, low, high, rising=True):
    """Mid-level crossings of full swings only: from below low to above high (or back)."""
    middle = (low + high) / 2
    state = None
    found = []
    for index in range(time.size):
        value = wave[index]
        if value < low:
            if state == "high" and not rising:
                found.append(_crossing_before(time, wave, index, middle))
            state = "low"
        elif value > high:
            if state == "low" and rising:
                found.append(_crossing_before(time, wave, index, middle))
            state = "high"
    return np.array(found)


def _crossing_before(time, wave, index, level):
    """Last crossing of level before sample index."""
    j = index
    while j > 0 and (wave[j - 1] - level) * (wave[index] - level) > 0:
        j -= 1
    if j == 0:
        return float(time[0])
    t0, t1, v0, v1 = time[j - 1], time[j], wave[j - 1], wave[j]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def slew_at_crossings(time, wave, level):
    """Mean magnitude of the slope (V/s) at the crossings of a level, both directions."""
    slope = np.gradient(wave, time)
    above = wave > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size == 0:
        raise BlockError("the wave never crosses its mid level, so its slew is unknown")
    return float(np.mean(np.abs(slope[index] + slope[index + 1]) / 2))


def slew_at_edges(time, wave, level, rising):
    """Median magnitude of the slope (V/s) where the wave crosses a level in one direction."""
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    if index.size == 0:
        raise BlockError(f"the wave never crosses {level:.3f} V {'rising' if rising else 'falling'}, so its slew "
                         "is unknown")
    slopes = (wave[index + 1] - wave[index]) / (time[index + 1] - time[index])
    return float(np.median(np.abs(slopes)))


def noise_density(frequency, density):
    """Checked arrays of a one-sided noise density over rising frequency points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or density.shape != frequency.shape:
        raise BlockError("a noise density needs at least two frequency points and one value at each")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BlockError("a noise density needs positive, rising frequency points")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BlockError("the noise density holds a negative or non-finite value")
    return frequency, density


def integrated_charge(frequency, density, duration):
    """RMS charge (C) that a current noise density (A/sqrt(Hz), one-sided) leaves on a node that it
    charges for the given duration from a reset, over the frequency points given.

    The integration window is a box of that duration, so the power density is weighted by
    |sin(pi f T) / (pi f)|^2, which is T^2 at low frequency and oscillates with a period of 1/T. The
    density is interpolated in log-log onto a grid fine enough to follow every lobe of the weight.
    """
    frequency, density = noise_density(frequency, density)
    if not (math.isfinite(duration) and duration > 0):
        raise BlockError(f"a ramp duration of {duration} s can't weight a noise density")
    lobes = (frequency[-1] - frequency[0]) * duration
    if lobes > 2e5:
        raise BlockError(f"a duration of {duration:.3g} s spans {lobes:.3g} lobes of the band, too many to integrate")
    decades = math.log10(frequency[-1] / frequency[0])
    fine = np.union1d(np.geomspace(frequency[0], frequency[-1], int(200 * decades) + 2),
                      np.linspace(frequency[0], frequency[-1], int(40 * lobes) + 2))
    power = density ** 2
    if np.all(power > 0):
        power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(power)))
    else:
        power = np.interp(np.log(fine), np.log(frequency), power)
    weight = (np.sin(np.pi * fine * duration) / (np.pi * fine)) ** 2
    return float(math.sqrt(np.trapezoid(power * weight, fine)))


def ramp_jitter(frequency, density, duration, current):
    """Time jitter (s) of a ramp's crossing: the charge its current noise leaves over the ramp's
    duration, over the ramp current at the crossing."""
    if not (math.isfinite(current) and current > 0):
        raise BlockError(f"a ramp current of {current} A can't turn charge into time")
    return integrated_charge(frequency, density, duration) / current


def ramp_timing(time, ramp, output, moment, window, vdd, level=None, fraction=0.02, from_peak=False):
    """Release, crossing, level and slew of one ramp in the conversion whose phase edge came at moment.

    The crossing is where the ramp falls through the given level (its threshold inverter's trip point),
    or without one, where that inverter's output rises through mid-rail. The ramp is precharged at the
    phase edge, or with from_peak it falls from its highest point between the edge and the crossing (a
    stage output whose reset is still under way at the edge). Its release is the last moment before the
    crossing at which it still lay within the given fraction of its swing below that level, which passes
    over the kick of the release itself.
    """
    time, ramp, output = (np.asarray(x, dtype=float) for x in (time, ramp, output))
    if level is None:
        crossing = first_after(crossings(time, output, vdd / 2), moment, moment + window)
    else:
        crossing = first_after(crossings(time, ramp, level, rising=False), moment, moment + window)
    if crossing is None:
        raise BlockError(f"the ramp has no threshold crossing in the conversion at {moment * 1e9:.3f} ns")
    precharge = float(np.interp(moment, time, ramp))
    if from_peak:
        precharge = max(precharge, float(np.max(ramp[(time > moment) & (time < crossing)], initial=precharge)))
    level = float(np.interp(crossing, time, ramp))
    swing = precharge - level
    if swing <= 0.05 * vdd:
        raise BlockError(f"the ramp fell only {swing * 1e3:.0f} mV from its precharge to its crossing at "
                         f"{crossing * 1e9:.3f} ns")
    released = last_before(crossings(time, ramp, precharge - fraction * swing, rising=False), crossing)
    if released is None or released < moment:
        raise BlockError(f"the ramp crossing at {crossing * 1e9:.3f} ns has no release after the phase edge")
    near = np.nonzero((time > crossing - 5e-12) & (time < crossing + 5e-12))[0]
    if near.size < 2:
        index = int(np.searchsorted(time, crossing))
        near = np.arange(max(index - 1, 0), min(index + 1, time.size - 1) + 1)
    slew = -float(np.polyfit(time[near], ramp[near], 1)[0])
    if not slew > 0:
        raise BlockError(f"the ramp is not falling at its crossing at {crossing * 1e9:.3f} ns")
    return {"moment": moment, "release": released, "crossing": crossing, "duration": crossing - released,
            "level": level, "precharge": precharge, "slew": slew}
