import math
import sys
from pathlib import Path

import numpy as np
from scipy.special import ndtr, ndtri

sys.path.insert(0, str(Path(__file__).resolve().parent))
from frontend import DELAY_CODES, RANGES, SUBLANES, TRIMS, UI_PS  # noqa: E402

BER = 1e-12
TAPS = 4
HISTORIES = 16
BIN_MV = 0.05
PHASES_PER_UI = 64
NOISE_SPAN = 9.0      # noise kernel reaches this many sigma each way
JITTER_SPAN = 7.5


class EyeError(ValueError):
    pass


# THRESHOLDS

def history_bits(history):
    """Decisions d[n-1] .. d[n-4] of history h = {d[n-1], d[n-2], d[n-3], d[n-4]}."""
    return [(history >> (TAPS - k)) & 1 for k in range(1, TAPS + 1)]


def histories_of(bits, index):
    """History of each bit at `index` from the four bits before it."""
    bits = np.asarray(bits, dtype=np.int64)
    index = np.asarray(index, dtype=np.int64)
    if np.any(index < TAPS) or np.any(index >= bits.size):
        raise EyeError("every compared bit needs four bits before it")
    return sum(bits[index - k] << (TAPS - k) for k in range(1, TAPS + 1))


def threshold_mv(quarter_codes, boundaries):
    """A bit decides 1 when 4 x code > threshold, so threshold T sits on boundary floor(T / 4)."""
    quarter_codes = np.asarray(quarter_codes)
    if quarter_codes.shape != (HISTORIES,) or np.any(quarter_codes != np.round(quarter_codes)) \
            or np.any((quarter_codes < 0) | (quarter_codes > 31)):
        raise EyeError("thresholds must be sixteen quarter codes from 0 to 31")
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.shape != (7,):
        raise EyeError("a voltage-to-code curve has seven boundaries")
    index = quarter_codes.astype(np.int64) // 4
    return np.where(index < 7, boundaries[np.minimum(index, 6)], np.inf)


# DISTRIBUTIONS

def two_level_sum(amplitudes):
    """Distribution of sum(+-a) over independent equiprobable signs, on a grid of BIN_MV: (first value, probabilities)."""
    steps = np.round(np.abs(np.asarray(amplitudes, dtype=float)) / BIN_MV).astype(np.int64)
    steps = steps[steps > 0]
    total = int(steps.sum())
    probability = np.zeros(2 * total + 1)
    probability[0] = 1.0
    reach = 0
    for step in steps:
        shifted = np.zeros_like(probability)
        shifted[2 * step:2 * step + reach + 1] = probability[:reach + 1]
        probability = 0.5 * (probability + shifted)
        reach += 2 * step
    return -total * BIN_MV, probability


def gaussian_kernel(sigma_mv):
    if sigma_mv <= 0:
        return np.ones(1)
    half = int(math.ceil(NOISE_SPAN * sigma_mv / BIN_MV))
    edges = (np.arange(-half, half + 2) - 0.5) * BIN_MV / sigma_mv
    return np.diff(ndtr(edges))


class Tails:
    """P(X < y) and P(X > y) of residual ISI, crosstalk and noise, X centred on zero."""

    def __init__(self, amplitudes, sigma_mv):
        start, probability = two_level_sum(amplitudes)
        kernel = gaussian_kernel(sigma_mv)
        density = np.convolve(probability, kernel)
        self.first = start - (kernel.size // 2) * BIN_MV
        self.below = np.concatenate([[0.0], np.cumsum(density)])
        self.above = np.concatenate([np.cumsum(density[::-1])[::-1], [0.0]])
        self.reach = -self.first

    def _index(self, y):
        return np.clip(np.floor((np.asarray(y) - self.first) / BIN_MV + 0.5).astype(np.int64) + 0, 0,
                       self.below.size - 1)

    def lower(self, y):
        return self.below[self._index(y)]

    def upper(self, y):
        return self.above[self._index(y)]


# STATISTICAL EYE

class StatisticalEye:
    """Eye of one sub-lane after the DFE, over the sampling phase, with fixed thresholds in mV."""

    def __init__(self, front, sublane, thresholds_mv, *, ber=BER, phases_per_ui=PHASES_PER_UI, noise_mv_rms=None,
                 jitter_ui_rms=None):
        self.front = front
        self.sublane = sublane
        self.thresholds_mv = np.asarray(thresholds_mv, dtype=float)
        if self.thresholds_mv.shape != (HISTORIES,) or np.any(np.isnan(self.thresholds_mv)):
            raise EyeError("sixteen thresholds in mV are needed")
        if not 0 < ber < 0.5:
            raise EyeError("the error rate must lie between 0 and 0.5")
        self.ber = ber
        self.phases_per_ui = phases_per_ui
        self.noise_mv_rms = front.noise_mv_rms if noise_mv_rms is None else noise_mv_rms
        self.jitter_ui_rms = front.jitter_ui_rms if jitter_ui_rms is None else jitter_ui_rms
        self._tails = {}
        self._means = {}

    def cursors(self, phase):
        """Victim and neighbour cursors at `phase` after the bit's own pad transition, over every lag they reach."""
        stop_ui = self.front.start_ui + self.front.pulse_mv.size / self.front.phases_per_ui
        lags = np.arange(math.floor(self.front.start_ui - phase) - 1, math.ceil(stop_ui - phase) + 2)
        victim = self.front.response_at(self.front.pulse_mv, phase + lags)
        neighbours = [self.front.response_at(response, phase + lags) for response in self.front.crosstalk_mv]
        return lags, victim, neighbours

    def means(self, phase):
        """Signal of a one and a zero at each history: main cursor and the four DFE cursors, shape (2, 16)."""
        lags, victim, _ = self.cursors(phase)
        main = victim[lags == 0][0]
        taps = np.array([victim[lags == k][0] for k in range(1, TAPS + 1)])
        histories = np.array([history_bits(h) for h in range(HISTORIES)])
        past = (2 * histories - 1) @ taps
        return self.front.dc_mv + np.array([-main + past, main + past])

    def step_means(self, step):
        if step not in self._means:
            self._means[step] = self.means(step / self.phases_per_ui)
        return self._means[step]

    def tails(self, step):
        if step not in self._tails:
            lags, victim, neighbours = self.cursors(step / self.phases_per_ui)
            residual = victim[(lags < 0) | (lags > TAPS)]
            amplitudes = np.concatenate([residual] + neighbours)
            self._tails[step] = Tails(amplitudes, self.noise_mv_rms)
        return self._tails[step]

    def jitter_weights(self):
        if self.jitter_ui_rms <= 0:
            return np.zeros(1, dtype=np.int64), np.ones(1)
        half = int(math.ceil(JITTER_SPAN * self.jitter_ui_rms * self.phases_per_ui))
        offsets = np.arange(-half, half + 1)
        edges = (np.arange(-half, half + 2) - 0.5) / (self.phases_per_ui * self.jitter_ui_rms)
        return offsets, np.diff(ndtr(edges))

    def error_tails(self, step, levels):
        """P(one < level) and P(zero > level) at each history, for each level (shape (levels, 16)), with jitter."""
        levels = np.asarray(levels, dtype=float)[:, None]
        ones_below = np.zeros((levels.shape[0], HISTORIES))
        zeros_above = np.zeros_like(ones_below)
        for offset, weight in zip(*self.jitter_weights()):
            tails = self.tails(step + offset)
            zero, one = self.step_means(step + offset)
            ones_below += weight * tails.lower(levels - one[None, :])
            zeros_above += weight * tails.upper(levels - zero[None, :])
        return ones_below, zeros_above

    def pattern_errors(self, step):
        """Error probability of a one and of a zero at each history, at the thresholds, shape (2, 16)."""
        levels = np.where(np.isfinite(self.thresholds_mv), self.thresholds_mv, 1e6)
        ones_below, zeros_above = self.error_tails(step, levels)
        diagonal = np.arange(HISTORIES)
        return np.array([zeros_above[diagonal, diagonal], ones_below[diagonal, diagonal]])

    def error_rate(self, step):
        """Mean error rate over the 32 patterns, at phase step / phases_per_ui."""
        return float(np.mean(self.pattern_errors(step)))

    def quantiles(self, step):
        """Lowest one and highest zero of each history at the error rate, in mV, found by bisection."""
        zero, one = self.step_means(step)
        reach = 5.0 + max(self.tails(step + offset).reach for offset in self.jitter_weights()[0])
        reach += np.ptp(np.concatenate([zero, one]))
        diagonal = np.arange(HISTORIES)
        found = []
        for kind in ("one", "zero"):
            low = np.full(HISTORIES, min(zero.min(), one.min()) - reach)
            high = np.full(HISTORIES, max(zero.max(), one.max()) + reach)
            for _ in range(32):
                middle = (low + high) / 2
                ones_below, zeros_above = self.error_tails(step, middle)
                if kind == "one":
                    passed = ones_below[diagonal, diagonal] <= self.ber
                    low, high = np.where(passed, middle, low), np.where(passed, high, middle)
                else:
                    passed = zeros_above[diagonal, diagonal] <= self.ber
                    low, high = np.where(passed, low, middle), np.where(passed, middle, high)
            edge = low if kind == "one" else high
            bound = (min(zero.min(), one.min()) - reach) if kind == "one" else (max(zero.max(), one.max()) + reach)
            found.append(np.where(np.isclose(edge, bound), -np.inf if kind == "one" else np.inf, edge))
        return found[0], found[1]

    def height(self, step):
        """Twice the smaller margin of either level from the threshold, at the worst history."""
        lowest_one, highest_zero = self.quantiles(step)
        margins = np.minimum(lowest_one - self.thresholds_mv, self.thresholds_mv - highest_zero)
        return 2 * float(margins.min()), int(np.argmin(margins)), lowest_one, highest_zero


def sampling_step(front, sublane, delay, phases_per_ui=PHASES_PER_UI):
    return int(round(front.phase_ui(sublane, delay) * phases_per_ui))


def open_width(rates, centre, ber):
    """Phases in a row, through the centre, whose worst pattern errs with at most ber."""
    if rates[centre] > ber:
        return 0
    left = centre
    while left > 0 and rates[left - 1] <= ber:
        left -= 1
    right = centre
    while right < len(rates) - 1 and rates[right + 1] <= ber:
        right += 1
    if left == 0 or right == len(rates) - 1:
        raise EyeError("the eye is open over the whole phase span")
    return right - left + 1


def statistical_eye(front, *, delay, thresholds, ranges, trims, ber=BER, phases_per_ui=PHASES_PER_UI, span_ui=1.0,
                    noise_mv_rms=None, jitter_ui_rms=None):
    """Eye of every sub-lane at the trained delay code and thresholds (quarter codes), and the worst of them."""
    if not 0 <= delay < DELAY_CODES:
        raise EyeError(f"delay code {delay} is out of range")
    if len(ranges) != SUBLANES or len(trims) != SUBLANES:
        raise EyeError("four ranges and four trims are needed")
    if any(not 0 <= r < RANGES for r in ranges) or any(not 0 <= t < TRIMS for t in trims):
        raise EyeError("a range or trim is out of its codes")
    quarter_codes = np.asarray(thresholds)
    results = []
    for sublane in range(SUBLANES):
        boundaries = front.boundaries_mv(sublane, range_=ranges[sublane], trim=trims[sublane])
        eye = StatisticalEye(front, sublane, threshold_mv(quarter_codes, boundaries), ber=ber,
                             phases_per_ui=phases_per_ui, noise_mv_rms=noise_mv_rms, jitter_ui_rms=jitter_ui_rms)
        centre = sampling_step(front, sublane, delay, phases_per_ui)
        steps = np.arange(centre - int(span_ui * phases_per_ui), centre + int(span_ui * phases_per_ui) + 1)
        errors = np.array([eye.pattern_errors(step) for step in steps])
        rates = errors.mean(axis=(1, 2))
        height, worst, _, _ = eye.height(centre)
        width = open_width(errors.max(axis=(1, 2)), int(span_ui * phases_per_ui), ber) / phases_per_ui
        results.append({"sublane": sublane, "height_mv": height, "width_ui": width, "worst_history": worst,
                        "phase_ui": centre / phases_per_ui, "phases_ui": (steps / phases_per_ui).tolist(),
                        "error_rate": rates.tolist(), "thresholds_mv": eye.thresholds_mv.tolist()})
    worst = min(results, key=lambda result: result["height_mv"])
    return {"height_mv": min(r["height_mv"] for r in results), "width_ui": min(r["width_ui"] for r in results),
            "worst_sublane": worst["sublane"], "ber": ber,
            "noise_mv_rms": front.noise_mv_rms if noise_mv_rms is None else noise_mv_rms,
            "jitter_ps_rms": (front.jitter_ui_rms if jitter_ui_rms is None else jitter_ui_rms) * UI_PS,
            "sublanes": results}


def ideal_thresholds(front, *, delay, range_, trim, sublane=0):
    """Midpoint of the one and zero levels of each history, in mV and as the nearest boundary's quarter code."""
    eye = StatisticalEye(front, sublane, np.zeros(HISTORIES))
    zero, one = eye.means(front.phase_ui(sublane, delay))
    middle = (zero + one) / 2
    boundaries = front.boundaries_mv(sublane, range_=range_, trim=trim)
    nearest = np.argmin(np.abs(middle[:, None] - boundaries[None, :]), axis=1)
    return middle, 4 * nearest + 2


def trained_eye(front, trained, *, ber=BER):
    """The eye at the range, trim, delay code and thresholds that the RTL reached on this front end."""
    missing = [key for key in ("range", "trim", "delay", "thresholds") if key not in trained]
    if missing:
        raise EyeError(f"the training result has no {', '.join(missing)}")
    result = statistical_eye(front, delay=int(trained["delay"]), thresholds=np.asarray(trained["thresholds"]),
                             ranges=[int(r) for r in trained["range"]], trims=[int(t) for t in trained["trim"]],
                             ber=ber)
    worst = result["sublanes"][result["worst_sublane"]]
    result["assumptions"] = front.assumptions() + [
        f"eye at {ber:g} after the DFE's four taps, both neighbours, thresholds and delay code {trained['delay']} "
        f"from the RTL's training",
        f"worst sub-lane {result['worst_sublane']} at {worst['phase_ui']:.3f} UI after the pad transition, "
        f"thresholds {' '.join(f'{value:.1f}' for value in worst['thresholds_mv'])} mV",
        f"error rate {ber:g} is an estimate with {result['noise_mv_rms']:.2f} mV rms noise and "
        f"{result['jitter_ps_rms']:.2f} ps rms jitter, both Gaussian"]
    return result


def q_factor(ber):
    """Standard-normal distance whose upper tail is ber (7.03 at 1e-12)."""
    return float(-ndtri(ber))


# SAMPLED EYE

def sample_eye_height(levels_mv, bit_index, sent, thresholds_mv, sublanes=None):
    """Eye height of compared bits in the statistical eye's definition, from their sampled levels.

    thresholds_mv holds sixteen values, or four rows of sixteen (one a sub-lane) with `sublanes` naming the
    sub-lane of each bit. The history of a bit is the four sent bits before it.
    """
    levels = np.asarray(levels_mv, dtype=float)
    index = np.asarray(bit_index, dtype=np.int64)
    sent = np.asarray(sent, dtype=np.int64)
    if levels.ndim != 1 or levels.size == 0 or levels.shape != index.shape:
        raise EyeError("one sampled level is needed for each compared bit")
    if not np.all(np.isfinite(levels)):
        raise EyeError("a sampled level is not finite")
    thresholds = np.asarray(thresholds_mv, dtype=float)
    if thresholds.shape == (HISTORIES,):
        per_bit = np.broadcast_to(thresholds, (levels.size, HISTORIES))
    elif thresholds.shape == (SUBLANES, HISTORIES):
        if sublanes is None or np.shape(sublanes) != levels.shape:
            raise EyeError("thresholds of four sub-lanes need the sub-lane of each bit")
        per_bit = thresholds[np.asarray(sublanes, dtype=np.int64)]
    else:
        raise EyeError("thresholds must be 16 values or 4 x 16")
    if np.any(np.isnan(thresholds)):
        raise EyeError("a threshold is not a number")

    history = histories_of(sent, index)
    bits = sent[index]
    threshold = per_bit[np.arange(levels.size), history]
    margin = np.where(bits == 1, levels - threshold, threshold - levels)
    per_history = np.full(HISTORIES, np.inf)
    np.minimum.at(per_history, history, margin)
    seen = np.unique(history)
    worst = int(seen[np.argmin(per_history[seen])])
    return {"height_mv": 2 * float(per_history[worst]), "worst_history": worst, "histories_seen": int(seen.size),
            "bits": int(levels.size), "errors": int(np.sum(margin <= 0))}


def height_error_pct(model_mv, transistor_mv):
    if not transistor_mv > 0:
        raise EyeError(f"the transistor eye height {transistor_mv} mV is not open")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv
