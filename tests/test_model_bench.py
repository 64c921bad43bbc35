import random
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from model_blocks import decks, measure, results  # noqa: E402
from model_blocks.measure import BlockError  # noqa: E402

THRESHOLDS = 40.0 + 28.0 * np.arange(7)
TRIM_WEIGHTS = [0.9, 1.8, 3.7, 7.3, 14.8]      # ps of lead added by each trim bit
UP_PS = 55.0
DOWN_PS = 48.0


# RAW FILES

def write_raw(path, names, columns, binary=True):
    header = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{j}\t{name}\tvoltage" for j, name in enumerate(names)]
    rows = list(zip(*columns))
    if binary:
        body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
        Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    else:
        lines = []
        for j, row in enumerate(rows):
            lines.append(f" {j}\t{row[0]:.12e}")
            lines += [f"\t{value:.12e}" for value in row[1:]]
        Path(path).write_text("\n".join(header) + "\nValues:\n" + "\n".join(lines) + "\n")


@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_is_read_back(tmp_path, binary):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], [time, 2 * time], binary)
    vectors = measure.read_raw(tmp_path / "a.raw")
    assert np.allclose(vectors["v(a)"], 2 * time)
    assert np.allclose(vectors["time"], time)


def test_truncated_or_missing_raw_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], [time, time])
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-20])
    with pytest.raises(BlockError):
        measure.read_raw(tmp_path / "b.raw")
    with pytest.raises(BlockError):
        measure.read_raw(tmp_path / "missing.raw")
    (tmp_path / "c.raw").write_text("Title: nothing\n")
    with pytest.raises(BlockError):
        measure.read_raw(tmp_path / "c.raw")


def test_log_figures_are_parsed():
    text = "track_gain = 9.950e-01\nsomething else\nTotal CPU time (seconds) = 12.5\nbad = nan?\n"
    found = measure.figures(text)
    assert found["track_gain"] == pytest.approx(0.995)
    assert "bad" not in found


# WAVEFORMS

def test_crossings_of_a_sine():
    time = np.linspace(0, 2e-9, 20001)
    wave = np.sin(2 * np.pi * 1e9 * time)
    assert np.allclose(measure.crossings(time, wave, 0.5, rising=True), [1e-9 / 12, 13e-9 / 12], atol=1e-14)
    assert np.allclose(measure.crossings(time, wave, 0.5, rising=False), [5e-9 / 12, 17e-9 / 12], atol=1e-14)


def test_hysteresis_ignores_small_wiggles():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.where((time > 1e-9) & (time < 3e-9), 1.8, 0.0) + 0.2 * (np.abs(time - 0.5e-9) < 0.05e-9)
    rising = measure.hysteresis_crossings(time, wave, 0.54, 1.26, True)
    falling = measure.hysteresis_crossings(time, wave, 0.54, 1.26, False)
    assert np.allclose(rising, [1e-9], atol=2e-12)
    assert np.allclose(falling, [3e-9], atol=2e-12)


def test_slew_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.clip((time - 0.4e-9) * 18e9, 0, 1.8)
    assert measure.slew_at_crossings(time, wave, 0.9) == pytest.approx(18e9, rel=1e-3)


# CONVERSION

def test_stage_thresholds_from_pooled_conversions():
    leads = np.linspace(0, 260, 131)
    bits = (leads[:, None] > THRESHOLDS).astype(int)
    order = list(range(leads.size))
    random.Random(3).shuffle(order)
    found, wrong, widths = measure.stage_thresholds(leads[order], bits[order])
    assert np.all(np.abs(found - THRESHOLDS) <= widths / 2 + 1e-9)
    assert widths.max() <= 2.0 + 1e-9
    assert wrong.max() == 0


def test_stage_threshold_never_crossed_fails():
    leads = np.linspace(0, 100, 20)
    bits = (leads[:, None] > THRESHOLDS).astype(int)
    with pytest.raises(BlockError):
        measure.stage_thresholds(leads, bits)
    with pytest.raises(BlockError):
        measure.stage_thresholds(leads, bits[:, :5])


def test_curve_inverse_and_sign():
    vin = np.linspace(-200, 200, 9)
    curve = measure.Curve(vin, 120 + 0.45 * vin - 4e-4 * vin ** 2, "test")
    target = 120 + 0.45 * 33 - 4e-4 * 33 ** 2
    assert curve.input_at(target)[0] == pytest.approx(33, abs=0.2)
    with pytest.raises(BlockError):
        measure.Curve(vin, 120 - 0.45 * vin, "falling")
    with pytest.raises(BlockError):
        measure.Curve(vin[:3], vin[:3], "short")


def test_superposed_trim_offsets():
    offsets = {0: -20.0}
    for b in range(5):
        offsets[1 << b] = -20.0 + TRIM_WEIGHTS[b]
    every = measure.superposed_offsets(offsets)
    assert every[31] == pytest.approx(-20 + sum(TRIM_WEIGHTS))
    assert every[15] == pytest.approx(-20 + sum(TRIM_WEIGHTS[:4]))
    del offsets[4]
    with pytest.raises(BlockError):
        measure.superposed_offsets(offsets)


def synthetic_lead(r, vin, trim=16, up=False, down=False):
    """A made-up chain: concave lead, range r moves the zero, trim and lvl_dn add lead, lvl_up takes it away."""
    x = vin + 20 * (r - 1.5)
    lead = 124 + 0.9 * x - 8e-4 * x ** 2
    lead += sum(w for b, w in enumerate(TRIM_WEIGHTS) if trim >> b & 1) - sum(TRIM_WEIGHTS[4:])
    if up:
        lead -= UP_PS * (1 + 0.002 * vin)
    if down:
        lead += DOWN_PS
    return lead


def synthetic_samples(ranges, sign=1):
    samples = []
    for chain, r in enumerate(ranges):
        pairs = []
        for slot in decks.conversion_schedule(chain):
            if slot.tag == "warmup":
                continue
            lead = synthetic_lead(r, sign * slot.vin_mv, slot.trim, slot.up, slot.down)
            pairs.append((slot, {"vin_mv": slot.vin_mv, "lead_ps": lead, "lead_amp_ps": 4.5 * lead,
                                 "bits": [int(lead + 0.3 > t) for t in THRESHOLDS], "unsettled": 0,
                                 "margins_ps": [0.8 * (lead - t) + 1e-4 * (lead - t) ** 2 + 0.24 for t in THRESHOLDS]}))
        samples.append(pairs)
    return samples


def true_boundary(r, k, trim=16, up=False, down=False):
    grid = np.linspace(-400, 400, 80001)
    lead = synthetic_lead(r, grid, trim, up, down)
    return grid[np.argmax(lead + 0.3 > THRESHOLDS[k])]


def test_conversion_results_recover_a_known_chain():
    block, figures, _ = results.conversion_results(synthetic_samples([2, 0, 3, 1]), [2, 0, 3, 1])
    for entry in block["conversion"]["ranges"]:
        r = entry["range"]
        for t, boundaries in zip(entry["trims"], entry["boundaries_mv"]):
            for k in (0, 3, 6):
                assert boundaries[k] == pytest.approx(true_boundary(r, k, t), abs=1.0)
        centre = np.array(entry["boundaries_mv"][entry["trims"].index(16)])
        up = block["level_shift"]["up_mv"][r]
        down = block["level_shift"]["down_mv"][r]
        assert centre[3] + up[3] == pytest.approx(true_boundary(r, 3, up=True), abs=1.5)
        assert centre[3] + down[3] == pytest.approx(true_boundary(r, 3, down=True), abs=1.5)
        assert min(up) > 0 > max(down)
    assert block["time_amp_gain"] == pytest.approx(4.5)
    assert figures["zero_r0_mv"] > figures["zero_r3_mv"]
    steps = block["conversion"]["trim_step_mv"]
    assert all(1.0 < s < 25 for s in steps)


def test_conversion_results_catch_a_swapped_input():
    with pytest.raises(BlockError):
        results.conversion_results(synthetic_samples([0, 1, 2, 3], sign=-1), [0, 1, 2, 3])


def test_conversion_results_need_every_range():
    with pytest.raises(BlockError):
        results.conversion_results(synthetic_samples([0, 1, 2, 2]), [0, 1, 2, 2])


# CLOCK PATH

def square(time, edges_up, edges_down, low=0.0, high=1.8, edge=30e-12):
    wave = np.full(time.shape, low)
    events = sorted([(t, high) for t in edges_up] + [(t, low) for t in edges_down])
    level = low
    for moment, target in events:
        ramp = np.clip((time - (moment - edge / 2)) / edge, 0, 1)
        after = time >= moment - edge / 2
        wave[after] = level + (target - level) * ramp[after]
        level = target
    return wave


def synthetic_clock(step_rise_ps=20.0, step_fall_ps=22.0, periods=None):
    period = decks.PERIOD
    applied = [decks.code_applied(c) for c in range(decks.DELAY_CODES)]
    periods = periods or decks.CLOCK_WARMUP + decks.HOLD_PERIODS * decks.DELAY_CODES + 2
    time = np.arange(0, decks.CLOCK_START + periods * period, 2e-12)
    pad_up = decks.CLOCK_START + period * np.arange(periods)
    pad_down = pad_up + period / 2
    buffer_delay = 150e-12
    up, down = pad_up + buffer_delay, pad_down + buffer_delay

    def code_at(moment):
        opened = [a for a in applied if a + 0.25 * period + buffer_delay <= moment]
        return len(opened) - 1 if opened else 0

    out_up = [t + (400 + step_rise_ps * code_at(t)) * 1e-12 for t in up]
    out_down = [t + (410 + step_fall_ps * code_at(t)) * 1e-12 for t in down]
    divider = 120e-12
    phases = [[], [], [], []]
    for j, t in enumerate(out_up):
        phases[0 if j % 2 == 0 else 2].append(t + divider)
    for j, t in enumerate(out_down):
        phases[1 if j % 2 == 0 else 3].append(t + divider)
    vectors = {"time": time,
               "v(pad_clk)": 0.9 + square(time, pad_up, pad_down, -0.15, 0.15),
               "v(buffered)": square(time, up, down),
               "v(delayed)": square(time, out_up, out_down)}
    for k in range(4):
        rises = np.array(phases[k])
        vectors[f"v(p{k})"] = square(time, rises, rises + period)
    return vectors, applied


def test_clock_results_recover_a_known_delay_map():
    vectors, applied = synthetic_clock()
    hold = [100.0, 100.0, 100.0, 100.0]
    block, figures = results.clock_results(vectors, 1.8, applied, decks.PERIOD, decks.HOLD_PERIODS, hold)
    expected = (150 + 400 + 20 * np.arange(64) + 120 + 100) / 625
    assert np.allclose(block["delay_ui"], expected, atol=0.003)
    assert figures["max_step_ui"] == pytest.approx(20 / 625, abs=0.002)
    assert figures["max_duty_pct"] == pytest.approx(50 + 100 * (10 + 2 * 63) / 1250, abs=0.3)
    spacing = np.array(block["sublane_delay_ui"])[1] - np.array(block["delay_ui"])
    assert spacing[63] == pytest.approx((10 + 2 * 63) / 625, abs=0.005)


def test_clock_results_fail_when_the_line_stops():
    vectors, applied = synthetic_clock()
    vectors["v(delayed)"] = np.zeros_like(vectors["time"])
    with pytest.raises(BlockError):
        results.clock_results(vectors, 1.8, applied, decks.PERIOD, decks.HOLD_PERIODS, [0, 0, 0, 0])


# NOISE AND JITTER

def test_integrated_white_noise():
    frequency = np.linspace(1e6, 1e9, 1000)
    assert measure.integrated_noise(frequency, np.full(1000, 1e-9)) == pytest.approx(1e-9 * np.sqrt(999e6))
    with pytest.raises(BlockError):
        measure.integrated_noise(frequency, np.full(1000, np.nan))
    with pytest.raises(BlockError):
        measure.integrated_noise(frequency[::-1], np.full(1000, 1e-9))


def test_jitter_adds_stages_in_power():
    jitter = results.jitter_ps(1e-3, 1e10, 1e-3, 1e10, 28)
    assert jitter == pytest.approx(0.1 * np.sqrt(1 + 28 + results.OTHER_STAGES))


# SETTINGS FILE

def test_settings_file(tmp_path):
    trained = {"thresholds": list(range(16)), "trim": [16, 15, 17, 16], "range": [1, 1, 2, 1], "delay": 40}
    path = model_bench.write_settings(tmp_path / "s.txt", trained)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert len(lines) == 16 + 4 + 4 + 1
    assert "delay 40" in lines and "range 2 2" in lines and "threshold 15 15" in lines
    trained["delay"] = 64
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.write_settings(tmp_path / "t.txt", trained)
