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
        return np.clip(np.floor((np.asarray(y) - self.first) / BIN_MV + 0.5).astype(np.int64), 0,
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
        self._stacked_step = None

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

    def fine_steps(self):
        """Jitter grid points per phase step, so that the jitter is sampled at least every quarter sigma."""
        if self.jitter_ui_rms <= 0:
            return 1
        return int(min(32, math.ceil(4 / (self.jitter_ui_rms * self.phases_per_ui))))

    def at(self, fine):
        """Means and tails at phase fine / (phases_per_ui x fine_steps), cached."""
        if fine not in self._tails:
            phase = fine / (self.phases_per_ui * self.fine_steps())
            lags, victim, neighbours = self.cursors(phase)
            residual = victim[(lags < 0) | (lags > TAPS)]
            self._tails[fine] = Tails(np.concatenate([residual] + neighbours), self.noise_mv_rms)
            self._means[fine] = self.means(phase)
        return self._means[fine], self._tails[fine]

    def jitter_weights(self):
        """Offsets on the fine grid and their probabilities."""
        if self.jitter_ui_rms <= 0:
            return np.zeros(1, dtype=np.int64), np.ones(1)
        spacing = 1 / (self.phases_per_ui * self.fine_steps())
        half = int(math.ceil(JITTER_SPAN * self.jitter_ui_rms / spacing))
        offsets = np.arange(-half, half + 1)
        edges = (np.arange(-half, half + 2) - 0.5) * spacing / self.jitter_ui_rms
        return offsets, np.diff(ndtr(edges))

    def stacked(self, step):
        """Means and tails of every jitter offset around a phase step, in flat arrays; the last one is kept."""
        if self._stacked_step != step:
            offsets, weights = self.jitter_weights()
            items = [self.at(step * self.fine_steps() + offset) for offset in offsets]
            sizes = np.array([tails.below.size for _, tails in items])
            self._stacked = {"weights": weights, "means": np.array([means for means, _ in items]),
                             "firsts": np.array([tails.first for _, tails in items]), "sizes": sizes,
                             "bases": np.concatenate([[0], np.cumsum(sizes)[:-1]]),
                             "below": np.concatenate([tails.below for _, tails in items]),
                             "above": np.concatenate([tails.above for _, tails in items])}
            self._stacked_step = step
        return self._stacked

    def error_tails(self, step, levels):
        """P(one < level) and P(zero > level) at each history, for each level (shape (levels, 16)), with jitter."""
        stack = self.stacked(step)
        levels = np.asarray(levels, dtype=float)[None, :, None]
        shape = (-1, 1, 1)

        def lookup(table, centred):
            index = np.floor((centred - stack["firsts"].reshape(shape)) / BIN_MV + 0.5).astype(np.int64)
            index = np.clip(index, 0, stack["sizes"].reshape(shape) - 1) + stack["bases"].reshape(shape)
            return np.sum(stack["weights"].reshape(shape) * table[index], axis=0)

        ones_below = lookup(stack["below"], levels - stack["means"][:, 1][:, None, :])
        zeros_above = lookup(stack["above"], levels - stack["means"][:, 0][:, None, :])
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
        (zero, one), _ = self.at(step * self.fine_steps())
        reach = 5.0 + max(self.at(step * self.fine_steps() + offset)[1].reach for offset in self.jitter_weights()[0])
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
    return int(round(front.decided_phase_ui(front.phase_ui(sublane, delay)) * phases_per_ui))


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
    lags, victim, neighbours = StatisticalEye(front, result["worst_sublane"], np.zeros(HISTORIES)).cursors(
        worst["phase_ui"])
    result["main_cursor_mv"] = float(victim[lags == 0][0])
    result["residual_isi_mv"] = float(np.abs(victim[(lags < 0) | (lags > TAPS)]).sum())
    result["crosstalk_mv"] = float(sum(np.abs(n).sum() for n in neighbours))
    result["assumptions"] = front.assumptions() + [
        f"at the sampling instant: main cursor {result['main_cursor_mv']:.1f} mV, residual ISI beyond four taps "
        f"{result['residual_isi_mv']:.1f} mV, crosstalk of both neighbours {result['crosstalk_mv']:.1f} mV "
        f"(sums of cursor magnitudes)",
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


def trained_thresholds_mv(front, trained):
    """The trained quarter codes of each sub-lane in mV, four rows of sixteen."""
    return np.array([threshold_mv(np.asarray(trained["thresholds"]),
                                  front.boundaries_mv(k, range_=int(trained["range"][k]), trim=int(trained["trim"][k])))
                     for k in range(SUBLANES)])


def model_against_samples(front, trained, levels_mv, bit_index, sublanes):
    """Eye heights of the compared bits from sampled levels and from the model (noise off), and their error."""
    thresholds = trained_thresholds_mv(front, trained)
    bit_index = np.asarray(bit_index, dtype=np.int64)
    sent = front.transmitted(np.arange(bit_index.max() + 1))
    measured = sample_eye_height(levels_mv, bit_index, sent, thresholds, sublanes=sublanes)
    sublanes = np.asarray(sublanes, dtype=np.int64)
    # The delay map may reach past 1 UI, so each sent bit is predicted at the instant that catches its main cursor.
    predicted_levels = np.empty(bit_index.size)
    for k in range(SUBLANES):
        mine = sublanes == k
        if np.any(mine):
            phase = front.decided_phase_ui(front.phase_ui(k, int(trained["delay"])))
            predicted_levels[mine] = front.level_mv(bit_index[mine], phase)
    predicted = sample_eye_height(predicted_levels, bit_index, sent, thresholds, sublanes=sublanes)
    return {"transistor_height_mv": measured["height_mv"], "model_height_mv": predicted["height_mv"],
            "error_pct": height_error_pct(predicted["height_mv"], measured["height_mv"]),
            "transistor": measured, "model": predicted, "model_levels_mv": predicted_levels.tolist()}
