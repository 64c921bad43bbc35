import functools
import json
import math
from pathlib import Path

import numpy as np

UI_PS = 625.0
PRBS_PERIOD = 32767
SEEDS = {"victim": 0x1A7F, "neighbours": (0x2D41, 0x6C05)}  # the lane bench's v, a1 and a2
SUBLANES = 4
RANGES = 4
TRIMS = 32
TRIM_CENTRE = 16
DELAY_CODES = 64
BOUNDARIES = 7
SIGN_BOUNDARY = 3  # code 3 -> 4
FORMAT = "hebtime-rx front end 1"
BLOCK_FORMAT = "hebtime-rx block data 1"
RESPONSE_FORMAT = "hebtime-rx channel responses 1"


class FrontEndError(ValueError):
    pass


def prbs15(seed, count=PRBS_PERIOD):
    """x^15 + x^14 + 1, the lane bench's generator bit for bit."""
    return _prbs15(int(seed), int(count)).copy()


@functools.lru_cache(maxsize=8)
def _prbs15(seed, count):
    state = int(seed) & 0x7FFF
    if state == 0:
        raise FrontEndError("a PRBS-15 seed must be a nonzero 15-bit value")
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        feedback = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | feedback) & 0x7FFF
        bits[n] = feedback
    return bits


def raised_cosine(x):
    """Full-roll-off Nyquist pulse: 1 at 0, 0 at every other integer, 0.5 at +-0.5."""
    x = np.asarray(x, dtype=float)
    near_half = np.isclose(np.abs(x), 0.5)
    safe = np.where(near_half, 0.0, x)
    value = np.sinc(safe) * np.cos(np.pi * safe) / (1 - 4 * safe ** 2)
    value = np.where(near_half, 0.5, value)
    return np.where(np.abs(x) < 4, value, 0.0)


# CHECKS

def _array(value, name, shape=None, minimum_length=1):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise FrontEndError(f"{name} is not numeric")
    if shape is not None and array.shape != shape:
        raise FrontEndError(f"{name} has shape {array.shape}, {shape} expected")
    if array.size < minimum_length:
        raise FrontEndError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise FrontEndError(f"{name} holds a value that is not finite")
    return array


def _field(data, path):
    node = data
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise FrontEndError(f"block data has no {path}")
        node = node[key]
    return node


def _check_increasing(boundaries, name):
    if np.any(np.diff(boundaries, axis=-1) <= 0):
        raise FrontEndError(f"{name}: the seven boundaries must rise with the code")


def _check_setting(value, name, count):
    if isinstance(value, (bool, np.bool_)) or int(value) != value or not 0 <= value < count:
        raise FrontEndError(f"{name} must be an integer from 0 to {count - 1}, not {value!r}")
    return int(value)


def _cal_table(value):
    """A cal-mode input of one value, one a range or one a range and trim, as a table of ranges by trims."""
    table = _array(value, "cal_mv")
    if table.ndim == 0:
        return np.full((RANGES, TRIMS), float(table))
    if table.shape == (RANGES,):
        return np.repeat(table[:, None], TRIMS, axis=1)
    if table.shape != (RANGES, TRIMS):
        raise FrontEndError(f"cal_mv has shape {table.shape}, one value, 4 or 4 x 32 expected")
    return table


def _cal_points(entry, range_):
    """Cal-mode input of a range at every trim code, linear between the measured codes and level past them."""
    for key in ("cal_trims", "cal_mv"):
        if key not in entry:
            raise FrontEndError(f"block data has no conversion.ranges[{range_}].{key}")
    trims = _array(entry["cal_trims"], f"cal_trims of range {range_}")
    levels = _array(entry["cal_mv"], f"cal_mv of range {range_}", shape=trims.shape)
    if trims.ndim != 1 or np.any(np.diff(trims) <= 0) or trims[0] < 0 or trims[-1] > TRIMS - 1:
        raise FrontEndError(f"cal_trims of range {range_} must rise within 0 to 31")
    return np.interp(np.arange(TRIMS), trims, levels)


def _read_json(source, name):
    if isinstance(source, dict):
        return source
    try:
        return json.loads(Path(source).read_text())
    except OSError as error:
        raise FrontEndError(f"{name} {source} can't be read: {error}")
    except json.JSONDecodeError as error:
        raise FrontEndError(f"{name} {source} is not JSON: {error}")


# FRONT END

class FrontEnd:
    """One lane's channel, VTC curves and clock at one corner."""

    def __init__(self, *, phases_per_ui, start_ui, pulse_mv, crosstalk_mv, dc_mv, curve_trims, curve_mv,
                 shift_up_mv, shift_down_mv, offset_mv, sublane_phase_ui, delay_ui, noise_mv_rms, jitter_ui_rms,
                 cal_mv, sublane_delay_ui=None, seed=1, info=None):
        self.phases_per_ui = int(phases_per_ui)
        if self.phases_per_ui < 4:
            raise FrontEndError("responses need at least 4 samples a UI")
        self.start_ui = float(start_ui)
        self.pulse_mv = _array(pulse_mv, "victim response", minimum_length=2)
        crosstalk = _array(crosstalk_mv, "crosstalk responses", minimum_length=0).reshape(-1, self.pulse_mv.size) \
            if np.size(crosstalk_mv) else np.zeros((0, self.pulse_mv.size))
        if crosstalk.shape[0] > 2:
            raise FrontEndError("a victim has at most two neighbours")
        self.crosstalk_mv = crosstalk
        self.dc_mv = float(dc_mv)

        self.curve_trims = _array(curve_trims, "trim codes of the curve")
        if np.any(np.diff(self.curve_trims) <= 0) or self.curve_trims[0] < 0 or self.curve_trims[-1] > TRIMS - 1:
            raise FrontEndError("trim codes of the curve must rise within 0 to 31")
        self.curve_mv = _array(curve_mv, "voltage-to-code curve", shape=(RANGES, self.curve_trims.size, BOUNDARIES))
        _check_increasing(self.curve_mv, "voltage-to-code curve")
        self.shift_up_mv = _array(shift_up_mv, "lvl_up shift", shape=(RANGES, BOUNDARIES))
        self.shift_down_mv = _array(shift_down_mv, "lvl_dn shift", shape=(RANGES, BOUNDARIES))
        self.cal_mv = _array(cal_mv, "cal-mode input", shape=(RANGES, TRIMS))
        self.offset_mv = _array(offset_mv, "sub-lane offsets", shape=(SUBLANES,))
        self.sublane_phase_ui = _array(sublane_phase_ui, "sub-lane phase errors", shape=(SUBLANES,))
        self.delay_ui = _array(delay_ui, "delay-code map", shape=(DELAY_CODES,))
        if sublane_delay_ui is None:
            self.sublane_delay_ui = self.delay_ui[None, :] + self.sublane_phase_ui[:, None]
        else:
            self.sublane_delay_ui = _array(sublane_delay_ui, "sublane_delay_ui", shape=(SUBLANES, DELAY_CODES))
        self.noise_mv_rms = float(noise_mv_rms)
        self.jitter_ui_rms = float(jitter_ui_rms)
        if self.noise_mv_rms < 0 or self.jitter_ui_rms < 0:
            raise FrontEndError("noise and jitter can't be negative")
        self.seed = int(seed)
        self.info = dict(info or {})
        self._rng = np.random.default_rng(self.seed)
        self._victim = prbs15(SEEDS["victim"])
        self._neighbours = [prbs15(seed) for seed in SEEDS["neighbours"][:self.crosstalk_mv.shape[0]]]

    # BUILDERS

    @classmethod
    def synthetic(cls, *, cursors_mv, crosstalk_mv=(), offset_mv=(0, 0, 0, 0), lsb_mv=15.0, zero_mv=0.0,
                  trim_step_mv=3.0, range_zero_mv=(45.0, 15.0, -15.0, -45.0), lvl_up_mv=120.0, lvl_dn_mv=-120.0,
                  delay_ui=None, noise_mv_rms=0.0, seed=1, jitter_ui_rms=0.0, main_cursor=0, peak_ui=0.5,
                  phases_per_ui=32, sublane_phase_ui=(0, 0, 0, 0), sublane_delay_ui=None, curve_mv=None, dc_mv=0.0,
                  cal_mv=0.0):
        """Cursors are symbol responses (a bit adds +c or -c), the main one at peak_ui after its transition.

        lsb_mv may be one value or one a range. The sign boundary of range r at trim 16 sits at
        zero_mv + range_zero_mv[r], and every trim code moves the curve by -trim_step_mv. curve_mv
        (4 x 7, at trim 16) replaces the evenly spaced curve. lvl_up_mv and lvl_dn_mv are the shifts of
        every boundary, one value or 4 x 7. cal_mv is the input that a conversion in cal mode holds, one
        value, one a range, or 4 x 32 (range and trim).
        """
        cursors = _array(cursors_mv, "cursors_mv")
        if not 0 <= main_cursor < cursors.size:
            raise FrontEndError("main_cursor must index cursors_mv")
        neighbours = [_array(c, "crosstalk_mv") for c in crosstalk_mv]
        length = max([cursors.size] + [c.size for c in neighbours])
        start_ui = math.floor(peak_ui - main_cursor - 4)
        stop_ui = math.ceil(peak_ui - main_cursor + length + 4)
        tau = start_ui + np.arange((stop_ui - start_ui) * phases_per_ui) / phases_per_ui

        def response(values):
            offsets = tau[:, None] - peak_ui - (np.arange(values.size)[None, :] - main_cursor)
            return raised_cosine(offsets) @ values

        lsb = np.broadcast_to(_array(lsb_mv, "lsb_mv"), (RANGES,))
        if curve_mv is None:
            centre = zero_mv + _array(range_zero_mv, "range_zero_mv", shape=(RANGES,))
            curve_mv = centre[:, None] + (np.arange(BOUNDARIES) - SIGN_BOUNDARY)[None, :] * lsb[:, None]
        centre_curve = _array(curve_mv, "curve_mv", shape=(RANGES, BOUNDARIES))
        trims = np.array([0.0, TRIMS - 1])
        curve = centre_curve[:, None, :] - (trims - TRIM_CENTRE)[None, :, None] * trim_step_mv

        if delay_ui is None:
            delay_ui = 0.05 + 0.03 * np.arange(DELAY_CODES)
        shape = (RANGES, BOUNDARIES)
        return cls(phases_per_ui=phases_per_ui, start_ui=start_ui, pulse_mv=response(cursors),
                   crosstalk_mv=[response(c) for c in neighbours], dc_mv=dc_mv, curve_trims=trims, curve_mv=curve,
                   shift_up_mv=np.broadcast_to(_array(lvl_up_mv, "lvl_up_mv"), shape),
                   shift_down_mv=np.broadcast_to(_array(lvl_dn_mv, "lvl_dn_mv"), shape),
                   offset_mv=offset_mv, sublane_phase_ui=sublane_phase_ui, delay_ui=delay_ui,
                   sublane_delay_ui=sublane_delay_ui, cal_mv=_cal_table(cal_mv),
                   noise_mv_rms=noise_mv_rms, jitter_ui_rms=jitter_ui_rms, seed=seed,
                   info={"source": "synthetic", "cursors_mv": cursors.tolist(),
                         "crosstalk_mv": [c.tolist() for c in neighbours]})

    @classmethod
    def from_measurements(cls, block_data, responses, *, offset_mv=(0, 0, 0, 0), seed=1):
        """Block data at one corner and the channel responses (both dicts or JSON files)."""
        data = _read_json(block_data, "block data")
        if data.get("format") != BLOCK_FORMAT:
            raise FrontEndError(f"block data format is {data.get('format')!r}, {BLOCK_FORMAT!r} expected")
        channel = _read_json(responses, "channel responses")
        if channel.get("format") != RESPONSE_FORMAT:
            raise FrontEndError(f"channel responses format is {channel.get('format')!r}, "
                                f"{RESPONSE_FORMAT!r} expected")

        # CURVE
        ranges = _field(data, "conversion.ranges")
        if not isinstance(ranges, list) or len(ranges) != RANGES:
            raise FrontEndError("block data needs conversion.ranges for ranges 0 to 3")
        trims = None
        curve, cal = [], []
        for r, entry in enumerate(ranges):
            if not isinstance(entry, dict) or entry.get("range") != r:
                raise FrontEndError(f"conversion.ranges[{r}] must be range {r}")
            these = _array(_field(entry, "trims"), f"trims of range {r}")
            if trims is not None and not np.array_equal(these, trims):
                raise FrontEndError("every range must be measured at the same trim codes")
            trims = these
            boundaries = _array(_field(entry, "boundaries_mv"), f"boundaries of range {r}",
                                shape=(trims.size, BOUNDARIES))
            _check_increasing(boundaries, f"boundaries of range {r}")
            curve.append(boundaries)
            cal.append(_cal_points(entry, r))
        if trims.size < 2:
            raise FrontEndError("the curve needs at least two trim codes")

        # SHIFTS, NOISE, CLOCK
        shifts = []
        for key in ("up_mv", "down_mv"):
            shift = _array(_field(data, f"level_shift.{key}"), f"level_shift.{key}")
            if shift.shape == (BOUNDARIES,):
                shift = np.broadcast_to(shift, (RANGES, BOUNDARIES))
            if shift.shape != (RANGES, BOUNDARIES):
                raise FrontEndError(f"level_shift.{key} must hold 7 values or 4 x 7")
            shifts.append(shift)
        if not (np.all(shifts[0] > 0) and np.all(shifts[1] < 0)):
            raise FrontEndError("lvl_up must move every boundary up and lvl_dn every boundary down")
        gain = float(_array(_field(data, "time_amp_gain"), "time_amp_gain"))
        noise = float(_array(_field(data, "noise_mv_rms"), "noise_mv_rms"))
        jitter = float(_array(_field(data, "jitter_ps_rms"), "jitter_ps_rms"))
        if gain <= 0 or noise < 0 or jitter < 0:
            raise FrontEndError("time_amp_gain must be positive, noise and jitter not negative")
        holds = data.get("hold_after_source_ui")
        if holds is not None:
            # Holds after the far-end clock edge, less the data pad's own delay after its source edge, give
            # the phase after the pad transition. Codes where the line loses the clock sample on a transition.
            holds = _array(holds, "hold_after_source_ui", shape=(SUBLANES, DELAY_CODES))
            if "pad_delay_ps" not in channel:
                raise FrontEndError("channel responses have no pad_delay_ps, which the hold instants are "
                                    "referred to")
            pad_delay = float(_array(channel["pad_delay_ps"], "pad_delay_ps"))
            table = (holds - pad_delay / UI_PS) % 1.0
            table[:, int(data.get("first_continued_code", DELAY_CODES)):] = 0.0
            delay = table[0]
            phases = np.mean((table - table[0] + 0.5) % 1.0 - 0.5, axis=1)
        else:
            delay = _array(_field(data, "delay_ui"), "delay_ui", shape=(DELAY_CODES,))
            phases = _array(data.get("sublane_phase_ui", [0.0] * SUBLANES), "sublane_phase_ui",
                            shape=(SUBLANES,))
            table = data.get("sublane_delay_ui")
            if table is not None:
                table = _array(table, "sublane_delay_ui", shape=(SUBLANES, DELAY_CODES))

        # CHANNEL
        pulse = _array(_field(channel, "victim_mv"), "victim_mv", minimum_length=8)
        neighbours = _field(channel, "neighbours_mv")
        if not isinstance(neighbours, list) or len(neighbours) != 2:
            raise FrontEndError("channel responses need neighbours_mv for both neighbours")
        crosstalk = [_array(n, f"neighbours_mv[{k}]", shape=pulse.shape) for k, n in enumerate(neighbours)]

        terms = data.get("noise_terms_mv_rms")
        if terms is not None:
            if not isinstance(terms, dict) or not terms:
                raise FrontEndError("noise_terms_mv_rms must map each part of the chain to its noise")
            terms = {str(name): float(_array(value, f"noise_terms_mv_rms.{name}")) for name, value in terms.items()}
            if any(value < 0 for value in terms.values()):
                raise FrontEndError("a noise term can't be negative")
            if abs(math.sqrt(sum(value ** 2 for value in terms.values())) - noise) > 1e-3 * max(noise, 1e-3):
                raise FrontEndError(f"noise_mv_rms {noise:.4f} is not the sum in power of noise_terms_mv_rms")
        info = {"source": data.get("source", "unknown"), "corner": data.get("corner", "unknown"),
                "time_amp_gain": gain, "trim_step_mv": data.get("conversion", {}).get("trim_step_mv"),
                "trim_range_mv": data.get("conversion", {}).get("trim_range_mv"),
                "channel": channel.get("source", "unknown")}
        if terms is not None:
            info["noise_terms_mv_rms"] = terms
        return cls(phases_per_ui=_field(channel, "phases_per_ui"), start_ui=_field(channel, "start_ui"),
                   pulse_mv=pulse, crosstalk_mv=crosstalk, dc_mv=channel.get("dc_mv", 0.0), curve_trims=trims,
                   curve_mv=np.array(curve), shift_up_mv=shifts[0], shift_down_mv=shifts[1], offset_mv=offset_mv,
                   sublane_phase_ui=phases, delay_ui=delay, noise_mv_rms=noise, jitter_ui_rms=jitter / UI_PS,
                   cal_mv=np.array(cal), sublane_delay_ui=table, seed=seed, info=info)

    # FILES

    def to_dict(self):
        return {"format": FORMAT, "phases_per_ui": self.phases_per_ui, "start_ui": self.start_ui,
                "pulse_mv": self.pulse_mv.tolist(), "crosstalk_mv": self.crosstalk_mv.tolist(),
                "dc_mv": self.dc_mv, "curve_trims": self.curve_trims.tolist(), "curve_mv": self.curve_mv.tolist(),
                "shift_up_mv": self.shift_up_mv.tolist(), "shift_down_mv": self.shift_down_mv.tolist(),
                "offset_mv": self.offset_mv.tolist(), "sublane_phase_ui": self.sublane_phase_ui.tolist(),
                "delay_ui": self.delay_ui.tolist(), "sublane_delay_ui": self.sublane_delay_ui.tolist(),
                "cal_mv": self.cal_mv.tolist(), "noise_mv_rms": self.noise_mv_rms,
                "jitter_ui_rms": self.jitter_ui_rms, "seed": self.seed, "info": self.info}

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = _read_json(path, "front end")
        if data.get("format") != FORMAT:
            raise FrontEndError(f"{path} is not a saved front end (format {data.get('format')!r})")
        fields = dict(data)
        fields.pop("format")
        try:
            return cls(**fields)
        except TypeError as error:
            raise FrontEndError(f"{path}: {error}")

    # SIGNAL

    def transmitted(self, bit_index):
        return self._victim[np.asarray(bit_index) % PRBS_PERIOD].astype(np.int64)

    def neighbour_bits(self, neighbour, bit_index):
        return self._neighbours[neighbour][np.asarray(bit_index) % PRBS_PERIOD].astype(np.int64)

    def response_at(self, response, tau_ui):
        grid = self.start_ui + np.arange(response.size) / self.phases_per_ui
        return np.interp(tau_ui, grid, response, left=0.0, right=0.0)

    def level_mv(self, bit_index, phase_ui):
        """Pad less vref at phase_ui after the pad transition of each bit, noise off."""
        bit_index = np.asarray(bit_index, dtype=np.int64)
        phase_ui = np.broadcast_to(np.asarray(phase_ui, dtype=float), bit_index.shape)
        stop_ui = self.start_ui + self.pulse_mv.size / self.phases_per_ui
        lags = np.arange(math.floor(self.start_ui - phase_ui.max()), math.ceil(stop_ui - phase_ui.min()) + 1)
        tau = phase_ui[..., None] + lags
        earlier = bit_index[..., None] - lags

        total = self.dc_mv + np.sum(self.response_at(self.pulse_mv, tau) * (2 * self._victim[earlier % PRBS_PERIOD] - 1),
                                    axis=-1)
        for response, bits in zip(self.crosstalk_mv, self._neighbours):
            total = total + np.sum(self.response_at(response, tau) * (2 * bits[earlier % PRBS_PERIOD] - 1), axis=-1)
        return total

    def decided_phase_ui(self, phase_ui):
        """The same instant relative to the bit whose main cursor it catches: within half a UI of the pulse peak."""
        grid = self.start_ui + np.arange(self.pulse_mv.size) / self.phases_per_ui
        peak = grid[np.argmax(self.pulse_mv)]
        return phase_ui - np.floor(phase_ui - peak + 0.5)

    def phase_ui(self, sublane, delay):
        sublane = _check_setting(sublane, "sublane", SUBLANES)
        delay = _check_setting(delay, "delay", DELAY_CODES)
        return self.sublane_delay_ui[sublane, delay]

    def sampled_mv(self, bit_index, *, delay, sublane=None):
        """VTC input less vref, noise and jitter off; each bit on its own sub-lane unless one is given."""
        bit_index = np.asarray(bit_index, dtype=np.int64)
        if sublane is None:
            delay = _check_setting(delay, "delay", DELAY_CODES)
            return self.level_mv(bit_index, self.sublane_delay_ui[bit_index % SUBLANES, delay])
        return self.level_mv(bit_index, self.phase_ui(sublane, delay))

    # CONVERSION

    def boundaries_mv(self, sublane, *, range_, trim, lvl_up=False, lvl_dn=False):
        sublane = _check_setting(sublane, "sublane", SUBLANES)
        range_ = _check_setting(range_, "range", RANGES)
        trim = _check_setting(trim, "trim", TRIMS)
        curve = self.curve_mv[range_]
        boundaries = np.array([np.interp(trim, self.curve_trims, curve[:, k]) for k in range(BOUNDARIES)])
        if lvl_up:
            boundaries = boundaries + self.shift_up_mv[range_]
        if lvl_dn:
            boundaries = boundaries + self.shift_down_mv[range_]
        return boundaries - self.offset_mv[sublane]

    def codes(self, sublane, bit_index, *, delay, cal=False, lvl_up=False, lvl_dn=False, range_=0, trim=TRIM_CENTRE):
        bit_index = np.asarray(bit_index, dtype=np.int64)
        boundaries = self.boundaries_mv(sublane, range_=range_, trim=trim, lvl_up=lvl_up, lvl_dn=lvl_dn)
        range_, trim = int(range_), int(trim)
        if cal:
            level = np.full(bit_index.shape, self.cal_mv[range_, trim])
        else:
            phase = self.phase_ui(sublane, delay)
            if self.jitter_ui_rms > 0:
                phase = phase + self._rng.normal(0.0, self.jitter_ui_rms, bit_index.shape)
            level = self.level_mv(bit_index, phase)
        if self.noise_mv_rms > 0:
            level = level + self._rng.normal(0.0, self.noise_mv_rms, bit_index.shape)
        return np.searchsorted(boundaries, level, side="left").astype(np.int64)

    # REPORT

    def assumptions(self):
        lines = [f"front end from {self.info.get('source', 'unknown')}"
                 + (f" at {self.info['corner']}" if "corner" in self.info else ""),
                 f"noise {self.noise_mv_rms:.2f} mV rms at the VTC input, Gaussian, input-referred"
                 + ("" if "noise_terms_mv_rms" not in self.info else " (" + ", ".join(
                     f"{name} {value:.2f}" for name, value in self.info["noise_terms_mv_rms"].items()) + " mV)"),
                 f"jitter {self.jitter_ui_rms * UI_PS:.2f} ps rms on the sampling instant, Gaussian",
                 f"victim and {self.crosstalk_mv.shape[0]} neighbours send PRBS-15, aligned, independent seeds",
                 "the channel is linear and the pad's ESD diodes stay off"]
        if self.crosstalk_mv.shape[0]:
            lines.append("crosstalk symbol response peaks " + " and ".join(
                f"{np.abs(response).max():.1f}" for response in self.crosstalk_mv)
                + " mV (half the peak of a single-bit pulse of each neighbour)")
        centres = [np.interp(TRIM_CENTRE, self.curve_trims, self.curve_mv[r, :, SIGN_BOUNDARY]) for r in range(RANGES)]
        lines.append("sign boundary at trim 16, ranges 0 to 3: " + " ".join(f"{c:.1f}" for c in centres) + " mV")
        lines.append("cal-mode input, ranges 0 to 3: " + " ".join(f"{v:+.2f}" for v in self.cal_mv[:, TRIM_CENTRE])
                     + f" mV at trim 16, {self.cal_mv.min():+.2f} to {self.cal_mv.max():+.2f} mV over every trim "
                     "(the data-mode input that converts as cal does)")
        step, reach = self.info.get("trim_step_mv"), self.info.get("trim_range_mv")
        if step is not None and reach is not None:
            lines.append("trim step, ranges 0 to 3: " + " ".join(f"{value:.1f}" for value in np.ravel(step))
                         + " mV; sign boundary moved by trim 31 and trim 0: "
                         + ", ".join(f"{low:+.1f}/{high:+.1f}" for low, high in np.reshape(reach, (-1, 2))) + " mV")
        if "time_amp_gain" in self.info:
            lines.append(f"time amplifier gain {self.info['time_amp_gain']:.2f}, inside the measured curve")
        return lines
