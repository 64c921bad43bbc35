import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import frontend  # noqa: E402


class MeasureError(Exception):
    pass


# PRBS

def prbs15(seed, count):
    """The model's PRBS-15, so that the lane sends exactly the bits that the model assumes."""
    try:
        return frontend.prbs15(seed, count)
    except frontend.FrontEndError as error:
        raise MeasureError(str(error))


# RAW FILES

def read_raw(path):
    """Real vectors of an ngspice raw file (binary or ASCII), by lower-case name."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"raw file {path} is missing")

    header = {}
    names = []
    position = 0
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"raw file {path} ends inside its header")
        line = content[position:end].decode("latin-1").strip()
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count <= 0:
                raise MeasureError(f"raw file {path} names no variables")
            for _ in range(count):
                end = content.find(b"\n", position)
                if end < 0:
                    raise MeasureError(f"raw file {path} ends inside its variable list")
                fields = content[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"raw file {path} has a garbled variable line")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise MeasureError(f"raw file {path} holds complex data")
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"raw file {path} gives no point count")
    width = len(names)

    if kind == "Binary":
        data = np.frombuffer(content, dtype="<f8", count=-1, offset=position) if len(content) > position else np.array([])
        if data.size < points * width:
            raise MeasureError(f"raw file {path} holds {data.size} values, {points * width} expected")
        table = data[:points * width].reshape(points, width)
    else:
        tokens = content[position:].decode("latin-1").split()
        values = []
        index = 0
        try:
            for _ in range(points):
                index += 1  # point number
                for _ in range(width):
                    values.append(float(tokens[index]))
                    index += 1
        except (IndexError, ValueError):
            raise MeasureError(f"raw file {path} has garbled or missing values")
        table = np.array(values).reshape(points, width)

    if not np.all(np.isfinite(table)):
        raise MeasureError(f"raw file {path} holds values that are not finite")
    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    if points > 1 and np.any(np.diff(vectors[names[0]]) < 0):
        raise MeasureError(f"raw file {path} has a scale that runs backwards")
    return vectors


def vector(vectors, name):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise MeasureError(f"vector {name} was not saved")


# WAVEFORMS

def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def integrate(time, current, start, stop):
    """Charge of a current over [start, stop], trapezoidal, with interpolated ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"interval {start:.4g}..{stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def receiver_energy(time, vdd_current, vtt_current, vdd, start, stop):
    """Energy from VDD, with what VTT sources charged at VDD as a linear regulator would.

    Both currents are taken positive when the supply delivers them. VTT's sunk current is
    returned to ground by such a regulator and costs nothing, so it is clipped.
    """
    drawn = integrate(time, vdd_current, start, stop)
    sourced = integrate(time, np.maximum(vtt_current, 0.0), start, stop)
    return vdd * (drawn + sourced)


def supply_energy(time, current, volts, start, stop):
    return volts * integrate(time, current, start, stop)


# COMPARISON

@dataclass
class Alignment:
    lag: int                   # received bit j is sent bit j + lag
    errors: int
    compared: int
    first_sent: int            # sent index of the first compared bit
    inverted: bool = False
    aligned: bool = True
    error_positions: list = field(default_factory=list)

    def message(self):
        if self.inverted:
            return (f"received stream is inverted: at lag {self.lag} {self.errors} of {self.compared} bits differ, "
                    f"so the data polarity is wrong somewhere between source and decision")
        if not self.aligned:
            return (f"no alignment found: the best lag {self.lag} leaves {self.errors} of {self.compared} bits "
                    f"in error, which is what a misaligned PRBS gives")
        return f"aligned at lag {self.lag}: {self.errors} errors in {self.compared} bits"


def align(received, sent, skip, max_lag, count=None):
    """Finds the lag of the received stream once, then counts errors after `skip` bits.

    Every lag from 0 to max_lag is tried over the same compared bits. A best lag that leaves
    more than a quarter of them wrong is no alignment; if the inverse fits instead, the
    stream is reported as inverted with its errors counted as they are.
    """
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    if received.ndim != 1 or sent.ndim != 1:
        raise MeasureError("bit streams must be one-dimensional")
    if np.any((received != 0) & (received != 1)) or np.any((sent != 0) & (sent != 1)):
        raise MeasureError("bit streams may hold only 0 and 1")
    available = received.size - skip
    if count is None:
        count = available
    if count <= 0 or count > available:
        raise MeasureError(f"{available} received bits after start-up, {count} to compare")
    if max_lag < 0:
        raise MeasureError("max_lag must not be negative")
    window = received[skip:skip + count]

    lags = [lag for lag in range(max_lag + 1) if skip + lag + count <= sent.size]
    if not lags:
        raise MeasureError(f"too few bits sent ({sent.size}) to compare {count} after {skip}")
    errors = np.array([np.count_nonzero(window != sent[skip + lag:skip + lag + count]) for lag in lags])

    best = int(np.argmin(errors))
    worst = int(np.argmax(errors))
    if errors[best] <= count / 4:
        lag, inverted, aligned = lags[best], False, True
    elif errors[worst] >= 3 * count / 4:
        lag, inverted, aligned = lags[worst], True, False
    else:
        lag, inverted, aligned = lags[best], False, False
    reference = sent[skip + lag:skip + lag + count]
    positions = [int(skip + j) for j in np.nonzero(window != reference)[0]]
    return Alignment(lag=lag, errors=len(positions), compared=count, first_sent=skip + lag,
                     inverted=inverted, aligned=aligned, error_positions=positions)


def transitions(bits, start, count):
    """Transitions between consecutive bits inside bits[start:start + count]."""
    window = np.asarray(bits[start:start + count], dtype=np.int8)
    if window.size != count:
        raise MeasureError(f"only {window.size} of {count} bits exist from {start}")
    return int(np.count_nonzero(np.diff(window)))


def quieter_neighbour(first, second, start, count):
    """Transitions of the neighbour that switches less over the compared bits, and its index."""
    counts = [transitions(first, start, count), transitions(second, start, count)]
    index = int(np.argmin(counts))
    return counts[index], index


# BANKS

def bank_codes(time, bank_a, bank_b, clk200, vdd):
    """Thermometer codes held by the banks at each capture: A banks at clk200's rising edges, B banks at
    its falling edges. bank_a and bank_b hold four sub-lanes of seven waveforms each."""
    threshold = vdd / 2
    events = [(t, 0) for t in crossings(time, clk200, threshold, rising=True)]
    events += [(t, 1) for t in crossings(time, clk200, threshold, rising=False)]
    events.sort()
    codes = [[sum(np.interp(moment, time, wave) > threshold for wave in (bank_a, bank_b)[bank][sublane])
              for sublane in range(4)] for moment, bank in events]
    return np.array([t for t, _ in events]), np.array(codes, dtype=int).reshape(-1, 4)


def nearest_shift(reference, other):
    """Largest distance from each reference time to the nearest time of the other list."""
    reference, other = np.asarray(reference), np.sort(np.asarray(other))
    if reference.size == 0 or other.size == 0:
        raise MeasureError("no edges to compare")
    index = np.clip(np.searchsorted(other, reference), 1, other.size - 1)
    nearest = np.minimum(np.abs(other[index] - reference), np.abs(other[index - 1] - reference))
    return float(nearest.max())


# DECIDED WORDS

def valid_words(time, data, valid, clk_word, vdd):
    """Times and bits of the logic's decided words, read at clk_word's falling edges while data_valid is high."""
    threshold = vdd / 2
    times, words = [], []
    for moment in crossings(time, clk_word, threshold, rising=False):
        if np.interp(moment, time, valid) > threshold:
            times.append(moment)
            words.append([1 if np.interp(moment, time, wave) > threshold else 0 for wave in data])
    return np.array(times), np.array(words, dtype=np.int8).reshape(-1, len(data))


def decode_words(time, data, valid, clk_word, vdd):
    """Bits of the decided words in order, oldest bit of each word first."""
    return valid_words(time, data, valid, clk_word, vdd)[1].reshape(-1)


def words_of(vectors, vdd):
    return valid_words(vector(vectors, "time"), [vector(vectors, f"v(data_{i})") for i in range(16)],
                       vector(vectors, "v(data_valid)"), vector(vectors, "v(clk100)"), vdd)


def replay_agrees(in_run, replay, vdd, tolerance=20e-12):
    """Number of words that the logic decided inside the transistor run, all found unchanged in the replay.

    The replay feeds the same logic with the bank values of the transistor run, so every word that
    the co-simulated logic decided must come out of the replay at the same clk_word edge.
    """
    run_times, run_words = words_of(in_run, vdd)
    replay_times, replay_words = words_of(replay, vdd)
    for moment, word in zip(run_times, run_words):
        match = np.nonzero(np.abs(replay_times - moment) < tolerance)[0]
        if match.size != 1:
            raise MeasureError(f"the replay has no word at {moment * 1e9:.3f} ns, where the co-simulated logic decided one")
        if not np.array_equal(replay_words[match[0]], word):
            raise MeasureError(f"the replay decided a different word at {moment * 1e9:.3f} ns than the co-simulated logic")
    return len(run_times)


# LANE FIGURES

def lane_figures(analog, words, sent, *, vdd, ui, count, max_lag, latency_ui, settled_ui):
    """Figures of one lane run: transistor vectors, decided words and the sent streams.

    Bits are compared from the first valid word on. The energy interval is the transmit interval
    of the compared bits. The first compared bit must be sent once the receiver has settled
    (settled_ui), and every compared bit must have reached the banks (latency_ui after it was
    sent) before the transistor run ended.
    """
    time = vector(analog, "time")
    received = decode_words(vector(words, "time"), [vector(words, f"v(data_{i})") for i in range(16)],
                            vector(words, "v(data_valid)"), vector(words, "v(clk100)"), vdd)
    if received.size < count:
        raise MeasureError(f"the logic decided {received.size} bits, {count} are compared")
    result = align(received, sent["v"], skip=0, max_lag=max_lag, count=count)

    if result.first_sent < settled_ui:
        raise MeasureError(f"the first compared bit was sent {result.first_sent} UI into the run, "
                           f"before the receiver settles at {settled_ui} UI")
    end_of_data = (result.first_sent + result.compared + latency_ui) * ui
    if end_of_data > time[-1]:
        raise MeasureError(f"the compared bits reach the banks by {end_of_data * 1e9:.2f} ns, "
                           f"after the transistor run ends at {time[-1] * 1e9:.2f} ns")

    neighbour, _ = quieter_neighbour(sent["a1"], sent["a2"], result.first_sent, result.compared)
    start = result.first_sent * ui
    stop = start + result.compared * ui
    rx = receiver_energy(time, -vector(analog, "i(vrx)"), -vector(analog, "i(vtt)"), vdd, start, stop)
    tx = supply_energy(time, -vector(analog, "i(vtx)"), vdd, start, stop)
    figures = {"bit_errors": result.errors,
               "bits_compared": result.compared,
               "data_rate_gbps": 1e-9 / ui,
               "aggressor_transitions": neighbour,
               "rx_energy_pj_per_bit": rx / result.compared * 1e12,
               "driver_energy_pj_per_bit": tx / result.compared * 1e12}
    return figures, result


# EYE

def sampled_eye(voltages, bits):
    """Height of the sampled eye: the lowest one less the highest zero (negative when closed)."""
    voltages = np.asarray(voltages, dtype=float)
    bits = np.asarray(bits)
    ones, zeros = voltages[bits == 1], voltages[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("the sampled eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def folded_phase(times, period):
    """Circular mean of times modulo period, as a fraction of it."""
    angles = 2 * math.pi * (np.asarray(times) % period) / period
    mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
    return (mean / (2 * math.pi)) % 1.0


# SETTINGS

SETTING_RANGES = {"threshold": (16, 31), "trim": (4, 31), "range": (4, 3)}


def read_settings(path):
    """The lane settings file: threshold, trim and range lines by index, and one delay line."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"settings file {path} can't be read: {error}")
    settings = {name: [None] * count for name, (count, _) in SETTING_RANGES.items()}
    settings["delay"] = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            values = [int(word, 10) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path} line {number}: {line.strip()!r} is not a setting")
        if words[0] == "delay" and len(values) == 1 and 0 <= values[0] <= 63 and settings["delay"] is None:
            settings["delay"] = values[0]
            continue
        if words[0] in SETTING_RANGES and len(values) == 2:
            count, largest = SETTING_RANGES[words[0]]
            index, value = values
            if 0 <= index < count and 0 <= value <= largest and settings[words[0]][index] is None:
                settings[words[0]][index] = value
                continue
        raise MeasureError(f"{path} line {number}: {line.strip()!r} is out of range, repeated or not a setting")
    missing = [f"{name} {index}" for name in SETTING_RANGES for index, value in enumerate(settings[name]) if value is None]
    if settings["delay"] is None:
        missing.append("delay")
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    return settings


# EYE AGAINST THE MODEL

def threshold_mv(quarter_codes, boundaries_mv):
    """Input at which a threshold in quarter codes decides, from the seven code boundaries in mV.

    The DFE decides a one when 4 x code exceeds the threshold, so the lowest code read as a one is
    threshold // 4 + 1, and the decision moves at the boundary below that code.
    """
    boundaries_mv = np.asarray(boundaries_mv, dtype=float)
    if boundaries_mv.shape != (7,) or np.any(np.diff(boundaries_mv) <= 0):
        raise MeasureError("code boundaries must be seven rising voltages")
    index = int(quarter_codes) // 4
    return float(boundaries_mv[index]) if index < 7 else math.inf


def history(bits, index):
    """DFE history of bit index: the four bits before it, the newest as the most significant."""
    if index < 4:
        raise MeasureError(f"bit {index} has fewer than four bits before it")
    return 8 * bits[index - 1] + 4 * bits[index - 2] + 2 * bits[index - 3] + bits[index - 4]


def dfe_eye_height(voltages_mv, bits, thresholds_mv):
    """Height of the eye that the DFE sees: the smallest margin of the ones above their thresholds
    plus the smallest margin of the zeros below theirs (negative when some bit is decided wrongly)."""
    voltages_mv = np.asarray(voltages_mv, dtype=float)
    thresholds_mv = np.asarray(thresholds_mv, dtype=float)
    bits = np.asarray(bits)
    if not voltages_mv.shape == thresholds_mv.shape == bits.shape or not bits.size:
        raise MeasureError("one voltage and one threshold are needed for every bit")
    margins = voltages_mv - thresholds_mv
    if not np.all(np.isfinite(margins)):
        raise MeasureError("a bit was decided against a threshold beyond every code")
    ones, zeros = margins[bits == 1], margins[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("the eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def eye_height_error_pct(transistor_mv, model_mv, bits, thresholds_mv):
    """Model eye height against the transistors' over the same bits and thresholds, in percent of the latter."""
    transistor = dfe_eye_height(transistor_mv, bits, thresholds_mv)
    model = dfe_eye_height(model_mv, bits, thresholds_mv)
    if transistor <= 0:
        raise MeasureError(f"the transistor eye is closed ({transistor:.1f} mV), so no agreement can be stated")
    return 100 * (model - transistor) / transistor, transistor, model


def bit_thresholds_mv(sent, indices, sublanes, thresholds, boundaries):
    """Threshold in mV that each sent bit is decided against, from its history and its sub-lane's boundaries."""
    return np.array([threshold_mv(thresholds[history(sent, n)], boundaries[k]) for n, k in zip(indices, sublanes)])
