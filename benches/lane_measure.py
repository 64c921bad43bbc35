import math
from dataclasses import dataclass, field

import numpy as np


class MeasureError(Exception):
    pass


# PRBS

def prbs15(seed, count):
    """Bits of x^15 + x^14 + 1 from a nonzero 15-bit state, newest feedback bit first."""
    state = int(seed) & 0x7FFF
    if state == 0:
        raise MeasureError("a PRBS-15 seed must be a nonzero 15-bit value")
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        feedback = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | feedback) & 0x7FFF
        bits[n] = feedback
    return bits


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


# STAND-IN LOGIC DECODE

def thermometer_code(levels):
    return int(np.count_nonzero(levels))


def decode_banks(time, bank_a, bank_b, clk200, vdd):
    """Bits from the ping-pong banks as the logic captures them, decided by sign alone.

    bank_a and bank_b are lists of four sub-lanes, each a list of seven waveforms. A banks are
    read at clk200's rising edges and B banks at its falling edges, sub-lane 0 first.
    """
    threshold = vdd / 2
    events = [(t, 0) for t in crossings(time, clk200, threshold, rising=True)]
    events += [(t, 1) for t in crossings(time, clk200, threshold, rising=False)]
    events.sort()
    bits, codes, times = [], [], []
    for moment, bank in events:
        source = bank_a if bank == 0 else bank_b
        for sublane in range(4):
            levels = [np.interp(moment, time, wave) > threshold for wave in source[sublane]]
            code = thermometer_code(levels)
            codes.append(code)
            bits.append(1 if code >= 4 else 0)
            times.append(moment)
    return np.array(bits, dtype=np.int8), np.array(codes), np.array(times)


def decode_words(time, data, valid, clk_word, vdd):
    """Bits of the logic's decided words, read at clk_word's falling edges while data_valid is high."""
    threshold = vdd / 2
    bits = []
    for moment in crossings(time, clk_word, threshold, rising=False):
        if np.interp(moment, time, valid) > threshold:
            bits.extend(1 if np.interp(moment, time, wave) > threshold else 0 for wave in data)
    return np.array(bits, dtype=np.int8)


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
