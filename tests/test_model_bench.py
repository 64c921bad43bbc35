import random
import re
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

THRESHOLDS = 16.0 + 6.4 * np.arange(7)       # ps of VTC lead, about 15 mV apart
TRIM_WEIGHTS = [1.25, 2.5, 5.1, 10.1, 20.6]    # ps of lead added by each trim bit
UP_PS = 52.0
DOWN_PS = 42.0
CAL_MV = 4.0                                   # input that the chain holds in cal mode
ZERO_MV = 0.0                                  # moves every range's sign boundary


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

def test_curve_inverse_and_sign():
    vin = np.linspace(-200, 200, 9)
    curve = measure.Curve(vin, 120 + 0.45 * vin - 4e-4 * vin ** 2, "test")
    target = 120 + 0.45 * 33 - 4e-4 * 33 ** 2
    assert curve.input_at(target)[0] == pytest.approx(33, abs=0.2)
    with pytest.raises(BlockError):
        measure.Curve(vin, 120 - 0.45 * vin, "falling")
    with pytest.raises(BlockError):
        measure.Curve(vin[:3], vin[:3], "short")


def test_curve_that_flattens_at_its_ends_stays_monotonic():
    """A lead that saturates past +-100 mV, sampled unevenly, as a tail-steered ramp pair gives."""
    vin = np.array([-200, -150, -120, -100, -60, -45, -30, -15, 0, 15, 30, 45, 60, 100, 120, 150, 200], float)
    lead = np.array([-29.6, -29.2, -28.5, -26, -10, -3, 4, 11, 18, 25, 32, 39, 46, 62, 63.5, 64.0, 64.3])
    curve = measure.Curve(vin, lead, "saturating")
    assert np.all(np.diff(curve.grid_lead) > 0)
    assert curve.lead_at(7.5) == pytest.approx(21.5, abs=0.2)
    assert curve.input_at(-6.5)[0] == pytest.approx(-52.5, abs=2)
    with pytest.raises(BlockError):
        measure.Curve(vin, np.where(vin > 150, lead - 5, lead), "falls at the end")


def synthetic_lead(r, vin, trim=16, up=False, down=False):
    """A made-up chain: concave lead, range r moves the zero, trim and lvl_dn add lead, lvl_up takes it away."""
    x = vin - ZERO_MV + 20 * (r - 1.5)
    lead = 35 + 0.43 * x - 2e-4 * x ** 2
    trimmed = sum(w for b, w in enumerate(TRIM_WEIGHTS) if trim >> b & 1) - sum(TRIM_WEIGHTS[4:])
    lead += trimmed * (1 - 0.002 * vin)
    if up:
        lead -= UP_PS * (1 + 0.0005 * vin)
    if down:
        lead += DOWN_PS * (1 - 0.003 * vin)
    return lead


def synthetic_sample(slot, sign=1, margins=True, light=False):
    held = CAL_MV if slot.cal else sign * slot.vin_mv
    lead = synthetic_lead(slot.range_, held, slot.trim, slot.up, slot.down)
    sample = {"vin_mv": slot.vin_mv, "lead_ps": lead, "lead_amp_ps": 4.5 * lead, "bits": None,
              "unsettled": 0, "margins_ps": None}
    if not light:
        sample["bits"] = [int(lead + 0.3 > t) for t in THRESHOLDS]
        if margins:
            sample["margins_ps"] = [3.5 * (lead - t) + 1e-3 * (lead - t) ** 2 + 1.05 for t in THRESHOLDS]
    return sample


def synthetic_run(sign=1, margins=True):
    curve = [(slot, synthetic_sample(slot, sign, light=True)) for slot in decks.curve_schedule()
             if slot.tag not in ("warmup", "settle")]
    entries, _, _ = results.range_curves(curve, results.PROVISIONAL_THRESHOLDS_PS)
    kept = results.kept_range(entries)
    zero = entries[kept]["boundaries_mv"][2][3]
    cal_trim = results.calibrated_trim(entries[kept], results.cal_levels(curve, entries)[kept][16])
    schedule = decks.shift_schedule(kept, zero, results.dither_inputs(entries[kept]["curve"]), cal_trim)
    shifts = [(slot, synthetic_sample(slot, sign, margins)) for slot in schedule
              if slot.tag != "warmup"]
    return curve, shifts, kept


def true_boundary(r, k, trim=16, up=False, down=False):
    grid = np.linspace(-400, 400, 80001)
    lead = synthetic_lead(r, grid, trim, up, down)
    return grid[np.argmax(lead + 0.3 > THRESHOLDS[k])]


def test_conversion_results_recover_a_known_chain():
    curve, shifts, kept = synthetic_run()
    block, figures, _ = results.conversion_results(curve, shifts, kept)
    for entry in block["conversion"]["ranges"]:
        r = entry["range"]
        for t, boundaries in zip(entry["trims"], entry["boundaries_mv"]):
            for k in (0, 3, 6):
                inside = decks.CURVE_MV[0] < boundaries[k] < decks.CURVE_MV[-1]
                assert boundaries[k] == pytest.approx(true_boundary(r, k, t), abs=1.0 if inside else 3.0)
    centre = np.array(block["conversion"]["ranges"][kept]["boundaries_mv"][2])
    up, down = block["level_shift"]["up_mv"], block["level_shift"]["down_mv"]
    for k in (0, 3, 6):
        assert centre[k] + up[k] == pytest.approx(true_boundary(kept, k, up=True), abs=1.0)
        assert centre[k] + down[k] == pytest.approx(true_boundary(kept, k, down=True), abs=1.0)
    assert block["time_amp_gain"] == pytest.approx(4.5)
    zero = block["conversion"]["ranges"][kept]["boundaries_mv"][2][3]
    assert block["vtc_gain_ps_per_mv"] == pytest.approx(0.43 - 4e-4 * (zero + 20 * (kept - 1.5)), rel=0.01)
    assert figures["zero_r0_mv"] > figures["zero_r3_mv"]
    step = TRIM_WEIGHTS[4] - sum(TRIM_WEIGHTS[:4])
    assert block["conversion"]["trim_step_mv"][kept] == pytest.approx(step / 0.43, rel=0.15)


def test_cal_mode_is_read_as_the_input_that_converts_alike():
    curve, shifts, kept = synthetic_run()
    assert [slot.trim for slot, _ in shifts if slot.tag == "cal"] == [17]
    block, figures, notes = results.conversion_results(curve, shifts, kept)
    for entry in block["conversion"]["ranges"]:
        assert entry["cal_trims"] == ([16, 17] if entry["range"] == kept else [16])
        # trim 17 lies between measured codes, where the model's boundaries are linear in the code too
        assert entry["cal_mv"] == pytest.approx([CAL_MV] * len(entry["cal_trims"]), abs=0.5)
    assert figures["cal_kept_trim"] == 17 and figures["cal_kept_mv"] == pytest.approx(CAL_MV, abs=0.5)
    assert any(note.startswith("cal-mode input, ranges 0 to 3: +4.0") for note in notes)
    # cal conversions stay out of the TDC's thresholds and the time amplifier's gain
    plain = [(slot, sample) for slot, sample in shifts if slot.tag != "cal"]
    again, _, _ = results.conversion_results(curve, plain, kept)
    assert again["tdc_thresholds_ps"] == block["tdc_thresholds_ps"]
    assert again["time_amp_gain"] == block["time_amp_gain"]


def test_calibrated_trim_follows_the_cal_level(monkeypatch):
    curve, _, kept = synthetic_run()
    entries, _, _ = results.range_curves(curve, THRESHOLDS - 0.3)
    zeros = np.array(entries[kept]["boundaries_mv"])[:, 3]
    step = (zeros[2] - zeros[3]) / 15
    assert 2.5 < step < 3.5
    # the search keeps the highest code whose boundary still lies at or above the level, so a higher
    # level keeps a lower code
    for level in (-10.0, -5.0, 0.0, 5.0):
        assert results.calibrated_trim(entries[kept], level) == int(16 + (zeros[2] - level) / step)
    assert results.calibrated_trim(entries[kept], 400.0) == 0
    assert results.calibrated_trim(entries[kept], -400.0) == 31
    monkeypatch.setitem(globals(), "CAL_MV", CAL_MV - 5.0)
    _, lowered, _ = synthetic_run()
    assert [slot.trim for slot, _ in lowered if slot.tag == "cal"] == [19]


def test_calibrated_trim_through_a_carry_the_wrong_way():
    # range 1 at ss_125C_1v71: the 15 to 16 carry moves the boundary up by 4.3 mV, so no code between 15
    # and 16 reaches +1.02 mV and the search ends on the segment from 0 to 15
    entry = {"trims": [0, 15, 16, 31], "boundaries_mv": [[0, 0, 0, z, 1, 2, 3] for z in (27.49, -3.77, 0.48, -35.91)]}
    assert results.calibrated_trim(entry, 1.02) == 12
    assert results.calibrated_trim(entry, 0.0) == 16
    assert results.calibrated_trim(entry, -3.0) == 17


def test_missing_or_non_finite_cal_conversion_fails():
    curve, shifts, kept = synthetic_run()
    without = [(slot, s) for slot, s in curve if not (slot.tag == "cal" and slot.range_ == 2)]
    with pytest.raises(BlockError, match=r"ranges \[2\] have no conversion in cal mode"):
        results.conversion_results(without, shifts, kept)
    spoiled = [(slot, dict(s, lead_ps=np.nan) if slot.tag == "cal" and slot.range_ == 1 else s) for slot, s in curve]
    with pytest.raises(BlockError, match="range 1: a cal-mode input is not finite"):
        results.conversion_results(spoiled, shifts, kept)


def test_cal_conversions_follow_one_at_their_own_setting():
    schedule = decks.curve_schedule()
    for r in range(4):
        own = [slot for slot in schedule if slot.range_ == r and slot.cal]
        assert [(slot.tag, slot.trim) for slot in own] == [("settle", 16), ("cal", 16)]
    assert not any(slot.cal for slot in schedule if slot.tag in ("curve", "trim"))
    shifted = decks.shift_schedule(1, 5.0, [-20.0, -3.0, 10.0], 22)
    assert [(slot.tag, slot.vin_mv, slot.trim, slot.cal) for slot in shifted[-5:]] == [
        ("dither", -20.0, 16, False), ("dither", -3.0, 16, False), ("settle", 0.0, 22, True), ("cal", 0.0, 22, True),
        ("dither", 10.0, 16, False)]
    assert not any(slot.cal for slot in decks.shift_schedule(1, 5.0, [0.0, 10.0], 16))


def test_conversion_deck_drives_cal_from_the_schedule(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in sorted((ROOT / "circuits").glob("*.spice"))))
    schedule = [decks.Slot("warmup", 0.0, 0), decks.Slot("settle", 0.0, 0, cal=True), decks.Slot("cal", 0.0, 0, cal=True),
                decks.Slot("curve", 10.0, 0)]
    text = decks.conversion_deck("h.spice", netlist, 1.8, "tt", schedule, True, (0.9, 0.8))
    assert "rcal cal 0" not in text
    source = text[text.index("vset_cal"):text.index("rset_cal")]
    levels = [float(v) for v in re.findall(r"p (\S+)", source)]
    assert levels == [0.0, 0.0, 1.8, 1.8, 0.0]
    assert "rset_cal drive_cal cal 1000" in text


def test_kept_range_is_the_one_nearest_zero():
    curve, _, _ = synthetic_run()
    entries, figures, _ = results.range_curves(curve, THRESHOLDS - 0.3)
    zeros = [abs(figures[f"zero_r{r}_mv"]) for r in range(4)]
    assert results.kept_range(entries) == int(np.argmin(zeros))
    reversed_order = [dict(e, range=3 - e["range"]) for e in entries[::-1]]
    assert results.kept_range(reversed_order) == 3 - int(np.argmin(zeros))


def test_conversion_results_catch_a_swapped_input():
    with pytest.raises(BlockError):
        synthetic_run(sign=-1)


def test_level_shifts_of_the_wrong_sign_fail():
    curve, shifts, kept = synthetic_run()
    wrong = []
    for slot, sample in shifts:
        if slot.tag == "up":
            lead = synthetic_lead(slot.range_, slot.vin_mv, down=True)
            sample = dict(sample, lead_ps=lead, bits=[int(lead + 0.3 > t) for t in THRESHOLDS])
        wrong.append((slot, sample))
    with pytest.raises(BlockError):
        results.conversion_results(curve, wrong, kept)


def test_a_carry_the_wrong_way_is_noted_and_a_rising_half_fails(monkeypatch):
    weights = list(TRIM_WEIGHTS)
    monkeypatch.setitem(globals(), "TRIM_WEIGHTS", weights[:4] + [sum(weights[:4]) - 1.0])
    curve = [(slot, synthetic_sample(slot, light=True)) for slot in decks.curve_schedule()
             if slot.tag not in ("warmup", "settle")]
    entries, figures, notes = results.range_curves(curve, results.PROVISIONAL_THRESHOLDS_PS)
    assert any("15 to 16 carry" in note for note in notes)
    zero = entries[0]["boundaries_mv"]
    assert zero[2][3] > zero[1][3]

    monkeypatch.setitem(globals(), "TRIM_WEIGHTS", [-w for w in weights])
    curve = [(slot, synthetic_sample(slot, light=True)) for slot in decks.curve_schedule()
             if slot.tag not in ("warmup", "settle")]
    with pytest.raises(BlockError):
        results.range_curves(curve, results.PROVISIONAL_THRESHOLDS_PS)


def test_missing_trim_code_fails():
    curve, shifts, kept = synthetic_run()
    curve = [(slot, s) for slot, s in curve if not (slot.tag == "trim" and slot.trim == 15 and slot.vin_mv > 0)]
    with pytest.raises(BlockError):
        results.conversion_results(curve, shifts, kept)


def test_missing_margins_fail():
    curve, shifts, kept = synthetic_run(margins=False)
    with pytest.raises(BlockError):
        results.conversion_results(curve, shifts, kept)


def test_thresholds_do_not_depend_on_the_order_of_conversions():
    curve, shifts, kept = synthetic_run()
    pooled = [s for _, s in shifts]
    first, _, _ = results.tdc_thresholds(pooled)
    second, _, _ = results.tdc_thresholds(pooled[::-1])
    assert np.allclose(first, second)
    assert np.allclose(first, THRESHOLDS - 0.3, atol=0.5)


def test_margins_that_never_bracket_fail():
    leads = np.linspace(0, 70, 40)
    bits = (leads[:, None] > THRESHOLDS).astype(int)
    margins = np.full((40, 7), 5.0)
    with pytest.raises(BlockError):
        measure.thresholds_from_margins(leads, margins, bits)


def test_a_stage_out_of_reach_follows_the_others():
    leads = np.linspace(0, 50, 60)
    bits = (leads[:, None] > THRESHOLDS).astype(int)
    margins = 3.5 * (leads[:, None] - THRESHOLDS)
    found, _, _, unreached = measure.thresholds_from_margins(leads, margins, bits)
    assert unreached == 1
    assert np.allclose(found, THRESHOLDS, atol=0.3)


# BANK CLOCK CAPTURE

VDD = 1.71
EN_RISE_PS, EN_FALL_PS = 296, 2211     # after the phase edge, ss_125C_1v71
STAGE_THRESHOLDS_PS = 20.0 + 6.0 * np.arange(7)


def chain_waves(leads_ps, bank_ps):
    """A chain converting once every four UI, with codes set by each lead and a bank clock bank_ps
    after each phase edge, ending when the next window opens."""
    count = len(leads_ps)
    time = np.arange(0.0, decks.sampling_edge(count) + decks.UI, 1e-12)
    moments = [decks.sampling_edge(n) for n in range(count)]
    later = [m + decks.CONVERSION for m in moments]

    def wave(up, down):
        return square(time, up, down, high=VDD, edge=30e-12)

    def ps(moment, delay):
        return moment + delay * 1e-12

    vectors = {"time": time, "v(pad)": np.full(time.shape, 0.9), "v(vref)": np.full(time.shape, 0.88)}
    vectors["v(x0.en)"] = wave([ps(m, EN_RISE_PS) for m in moments], [ps(m, EN_FALL_PS) for m in moments])
    vectors["v(x0.xvtc.track_in)"] = wave([ps(m, 2300) for m in moments], [ps(m, 320) for m in moments])
    for name, delay, gain in (("start", 650, 0), ("stop", 650, 1), ("start_amp", 1100, 0), ("stop_amp", 1100, 4.5)):
        vectors[f"v(x0.{name})"] = wave([ps(m, delay + gain * lead) for m, lead in zip(moments, leads_ps)],
                                         [ps(m, 2520) for m in moments])
    for k in range(7):
        start = [ps(m, 1250 + 100 * k) for m in moments]
        stop = [ps(m, 1250 + 100 * k + 3.5 * (lead - STAGE_THRESHOLDS_PS[k])) for m, lead in zip(moments, leads_ps)]
        vectors[f"v(x0.xtdc.s{k})"] = wave(start, [ps(m, 2775) for m in moments])
        vectors[f"v(x0.xtdc.f{k})"] = wave(stop, [ps(m, 2630) for m in moments])
        decided = [max(a, b) + 100e-12 for a, b, lead in zip(start, stop, leads_ps) if lead > STAGE_THRESHOLDS_PS[k]]
        cleared = [ps(m, 700) for m, lead in zip(later, leads_ps) if lead > STAGE_THRESHOLDS_PS[k]]
        vectors[f"v(x0.q{k})"] = wave(decided, cleared)
    for name, parity in (("clk_a", 0), ("clk_b", 1)):
        own = [n for n in range(count) if n % 2 == parity]
        vectors[f"v(x0.{name})"] = wave([ps(moments[n], bank_ps) for n in own],
                                        [ps(later[n], EN_RISE_PS + 30) for n in own])
    return vectors, moments


def code(bits):
    return sum(bits)


@pytest.mark.parametrize("bank_ps", [2300, 2586])
def test_codes_are_read_at_the_bank_clock_after_their_own_window(bank_ps):
    leads = [70.0, 35.0, 0.0, 52.0]
    vectors, moments = chain_waves(leads, bank_ps)
    for n in (1, 2, 3):
        sample = measure.conversion_sample(vectors, 0, moments[n], VDD, decks.CONVERSION)
        assert sample["capture_ps"] == pytest.approx(bank_ps, abs=2)
        assert code(sample["bits"]) == int(np.sum(leads[n] > STAGE_THRESHOLDS_PS))
        expected = 3.5 * (leads[n] - STAGE_THRESHOLDS_PS)
        assert np.allclose(sample["margins_ps"], expected, atol=1.0)


def test_cal_conversion_is_held_by_the_cal_switch():
    vectors, moments = chain_waves([70.0, 35.0, 0.0], 2300)
    time = vectors["time"]
    # the pad steps 20 mV between the two switches' openings, so the held input tells them apart
    vectors["v(pad)"] = np.where((time - decks.FIRST_SAMPLE) % decks.CONVERSION > 360e-12, 0.92, 0.9)
    vectors["v(x0.xvtc.track_cal)"] = square(time, [m + 2300e-12 for m in moments], [m + 400e-12 for m in moments],
                                             high=VDD, edge=30e-12)
    data = measure.conversion_sample(vectors, 0, moments[1], VDD, decks.CONVERSION, light=True)
    cal = measure.conversion_sample(vectors, 0, moments[1], VDD, decks.CONVERSION, light=True, cal=True)
    assert data["hold_delay_ps"] == pytest.approx(320, abs=2) and data["vin_mv"] == pytest.approx(20.0)
    assert cal["hold_delay_ps"] == pytest.approx(400, abs=2) and cal["vin_mv"] == pytest.approx(40.0)
    assert cal["lead_ps"] == pytest.approx(data["lead_ps"])
    vectors["v(x0.xvtc.track_cal)"] = np.full(time.shape, VDD)
    with pytest.raises(BlockError, match="the cal switch never opened"):
        measure.conversion_sample(vectors, 0, moments[1], VDD, decks.CONVERSION, light=True, cal=True)


def test_previous_bank_clock_after_the_phase_edge_is_not_taken():
    # conversion 0 reads code 7 and conversion 1 code 3; the clock of conversion 0 rises 86 ps after
    # the phase edge of conversion 1
    vectors, moments = chain_waves([70.0, 35.0, 0.0], 2586)
    sample = measure.conversion_sample(vectors, 0, moments[1], VDD, decks.CONVERSION)
    assert sample["bits"] == [1, 1, 1, 0, 0, 0, 0]
    assert all(margin is not None for margin in sample["margins_ps"])


def test_bank_clock_after_the_next_window_opens_fails():
    vectors, moments = chain_waves([70.0, 35.0, 0.0], 2900)
    with pytest.raises(BlockError):
        measure.conversion_sample(vectors, 0, moments[1], VDD, decks.CONVERSION)
    vectors, moments = chain_waves([70.0, 35.0, 0.0], 2586)
    del vectors["v(x0.en)"]
    with pytest.raises(BlockError):
        measure.conversion_sample(vectors, 0, moments[1], VDD, decks.CONVERSION)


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


CHAIN = ["in", "n_in"] + [f"n{j}" for j in range(32)] + ["out"]
TAPS = [f"n{k % 32}" for k in range(63)]


SKEW_PS = {"value": 2.0}      # extra delay of a stage whose output rises
BASE_PS = {"value": 18.0}     # delay of an unloaded stage


def stage_delay(loads, index, rising):
    earlier, before, own = loads
    up = rising != (index % 2 == 0)
    return (BASE_PS["value"] + 9.0 * own + 3.0 * (before - own) + 1.2 * (earlier - before)
            + (SKEW_PS["value"] if up else 0.0))


def line_delay(code, rising):
    return sum(stage_delay(k, i, rising) for i, k in enumerate(results.stage_loads(TAPS, CHAIN, code)))


LANE_HOLDS_UI = (0.30, 0.95, 0.32, 0.05)    # the second and last either side of a whole UI


def synthetic_clock(stop=None):
    """Fixed lines driven for DRIVEN_PERIODS and flushed, each node an ideal wave, and the lane path apart."""
    period = decks.PERIOD
    time = np.arange(0, stop or decks.LINE_STOP, 1e-12)
    pad_up = decks.CLOCK_START + period * np.arange(decks.DRIVEN_PERIODS)
    pad_down = pad_up + period / 2
    launch = {True: pad_up + 150e-12, False: pad_down + 150e-12}
    change = launch[False][launch[False] > decks.CARRY_AT][0]
    vectors = {"time": time}
    for name, code in decks.LINES.items():
        vectors[f"v(pad_{name})"] = 0.9 + square(time, pad_up, pad_down, -0.15, 0.15)
        edges = {}
        for rising in (True, False):
            arrivals = []
            for t in launch[rising]:
                at = code if code is not None else (decks.CARRY_FROM if t < change else decks.CARRY_TO)
                stages = results.stage_loads(TAPS, CHAIN, at)
                arrivals.append(t + 1e-12 * np.cumsum([stage_delay(k, i, rising) for i, k in enumerate(stages)]))
            edges[rising] = np.array(arrivals)
        for j, node in enumerate(CHAIN):
            if j == 0:
                ups, downs = launch[True], launch[False]
            else:
                same = j % 2 == 0
                ups = edges[True][:, j - 1] if same else edges[False][:, j - 1]
                downs = edges[False][:, j - 1] if same else edges[True][:, j - 1]
            key = {"in": f"v(in_{name})", "out": f"v(out_{name})"}.get(node, f"v(xline_{name}.{node})")
            vectors[key] = square(time, ups, downs, edge=10e-12)
        out_up = edges[True][:, -1]
        for k in range(4):
            source = out_up if k % 2 == 0 else edges[False][:, -1]
            rises = source[k // 2::2] + 120e-12
            vectors[f"v(p{k}_{name})"] = square(time, rises, rises + period, edge=10e-12)
    lane_time = np.arange(0, decks.LANE_STOP, 1e-12)
    lane = {"time": lane_time}
    for k, phase in enumerate(LANE_HOLDS_UI):
        falls = (4 * np.arange(1, 5) + phase) * decks.UI
        lane[f"v(xhold{k}.xvtc.track_in)"] = square(lane_time, falls, falls + 3 * decks.UI, low=1.8, high=0.0,
                                                    edge=10e-12)
    return vectors, lane


def clock(vectors_and_lane):
    vectors, lane = vectors_and_lane
    return results.clock_results(vectors, lane, 1.8, CHAIN, TAPS, 100.0)


def test_stage_loads_follow_the_unary_cells():
    assert results.stage_loads(TAPS, CHAIN, 0) == [(0, 0, 0)] * 34
    stages = results.stage_loads(TAPS, CHAIN, 33)
    assert stages[1] == (0, 0, 2) and stages[2] == (0, 2, 1) and stages[3] == (2, 1, 1) and stages[-1] == (1, 1, 0)


def test_composed_map_matches_a_known_line():
    block, figures = clock(synthetic_clock())
    expected = np.array([line_delay(c, True) for c in range(64)])
    assert np.allclose(block["delay_rising_ps"], expected, atol=1.5)
    falling = np.array([line_delay(c, False) for c in range(64)])
    assert np.allclose(block["delay_falling_ps"], falling, atol=1.5)
    unwrapped = np.array(block["unwrapped_delay_ui"])
    assert np.allclose(np.diff(unwrapped[0]), np.diff(expected) / 625, atol=0.003)
    assert unwrapped[0][0] == pytest.approx((150 + expected[0] + 120 + 100) / 625, abs=0.005)
    assert np.allclose(block["delay_ui"], unwrapped[0] % 1)
    spacing = unwrapped[1] - unwrapped[0]
    assert spacing[63] == pytest.approx((falling[63] - expected[63]) / 625, abs=0.005)
    assert abs(figures["carry_31_32_steps"]) < 0.2
    assert figures["lost_edges"] == 0 and figures["first_continued_code"] == 64
    table = results.delay_table(block)
    assert len(table) == 65 and table[49].split()[:2] == ["48", f"{expected[48]:.1f}"]


def test_a_line_four_periods_long_is_measured_after_its_latency(monkeypatch):
    monkeypatch.setitem(BASE_PS, "value", 134.0)
    latency = line_delay(48, True)
    assert 4.0 < latency / 1250 < 4.1
    block, figures = clock(synthetic_clock())
    assert figures["latency_code48_periods"] == pytest.approx(latency / 1250, abs=0.002)
    assert figures["lost_edges"] == 0 and figures["clock_lost_from_code"] == 64
    assert figures["first_continued_code"] == 64
    expected = np.array([line_delay(c, True) for c in range(64)])
    assert np.allclose(block["delay_rising_ps"], expected, atol=1.5)
    duty = 50 + 100 * (np.array([line_delay(c, False) for c in range(64)]) - expected) / 1250
    assert np.allclose(block["duty_pct"], duty, atol=0.15)
    assert np.all(np.array(block["delay_ui"][33:]) > 0)


def test_a_run_shorter_than_the_latency_fails(monkeypatch):
    monkeypatch.setitem(BASE_PS, "value", 134.0)
    with pytest.raises(BlockError, match="within the line's latency"):
        clock(synthetic_clock(stop=decks.CLOCK_START + decks.DRIVEN_PERIODS * decks.PERIOD + 3e-9))


@pytest.mark.parametrize("skew", [2.0, -2.0])
def test_worst_phase_spacing_in_either_direction(skew, monkeypatch):
    monkeypatch.setitem(SKEW_PS, "value", skew)
    _, figures = clock(synthetic_clock())
    falling = max(abs(line_delay(c, False) - line_delay(c, True)) for c in range(64))
    assert figures["max_phase_spacing_error_ui"] == pytest.approx(falling / 625, abs=0.004)
    assert figures["max_step_ui"] == pytest.approx(max(np.diff([line_delay(c, True) for c in range(64)])) / 625,
                                                   abs=0.003)


def test_lines_that_lose_the_clock_are_counted_and_continued():
    vectors, lane = synthetic_clock()
    for name in ("c48", "c63"):
        vectors[f"v(out_{name})"] = np.zeros_like(vectors["time"])
    block, figures = clock((vectors, lane))
    assert figures["clock_lost_from_code"] == 48
    assert figures["first_continued_code"] == 33
    assert block["lost_edges"]["c48"] == 2 * decks.DRIVEN_PERIODS
    expected = np.array([line_delay(c, True) for c in range(33)])
    assert np.allclose(block["delay_rising_ps"][:33], expected, atol=1.5)
    steps = np.diff(block["delay_rising_ps"][32:])
    assert np.allclose(steps, steps[0])
    assert np.allclose(block["delay_ui"][33:], 0)


@pytest.mark.parametrize("runt", [False, True])
def test_one_edge_lost_late_in_the_run_is_counted(runt):
    vectors, lane = synthetic_clock()
    time, out = vectors["time"], vectors["v(out_c63)"].copy()
    rises = measure.crossings(time, out, 0.9)
    falls = measure.crossings(time, out, 0.9, rising=False)
    pulse = (time > rises[6] - 20e-12) & (time < falls[falls > rises[6]][0] + 20e-12)
    out[pulse] = np.minimum(out[pulse], 0.9) if runt else 0.0
    vectors["v(out_c63)"] = out
    block, figures = clock((vectors, lane))
    assert block["lost_edges"]["c63"] == 2 and block["lost_edges"]["c48"] == 0
    # without c63 no line has the loads of codes 49 to 62, so those are continued and not usable either
    assert figures["clock_lost_from_code"] == 63 and figures["first_continued_code"] == 49
    assert np.allclose(block["delay_ui"][49:], 0) and np.all(np.array(block["delay_ui"][:49]) > 0)


def test_a_missing_or_flat_line_fails():
    vectors, lane = synthetic_clock()
    del vectors["v(out_c16)"]
    with pytest.raises(BlockError, match="no vector v\\(out_c16\\)"):
        clock((vectors, lane))
    vectors, lane = synthetic_clock()
    vectors["v(in_c48)"] = np.full_like(vectors["time"], 0.9)
    with pytest.raises(BlockError, match="line c48: its input made 0 full rising swings"):
        clock((vectors, lane))


def test_holds_after_the_source_follow_the_line_delay():
    block, _ = clock(synthetic_clock())
    holds = np.array(block["hold_after_source_ui"])
    for k, phase in enumerate(LANE_HOLDS_UI):
        rising = k % 2 == 0
        delays = np.array([line_delay(c, rising) for c in range(64)])
        expected = (phase + (delays - delays[0]) / 625) % 1.0
        assert np.allclose((holds[k] - expected + 0.5) % 1.0 - 0.5, 0, atol=0.004)


def test_lane_path_that_never_holds_or_wanders_fails():
    vectors, lane = synthetic_clock()
    lane["v(xhold2.xvtc.track_in)"] = np.full_like(lane["time"], 1.8)
    with pytest.raises(BlockError, match="sub-lane 2 held 0 times"):
        clock((vectors, lane))
    vectors, lane = synthetic_clock()
    time = lane["time"]
    falls = (4 * np.arange(1, 5) + 0.3 + np.array([0, 0, 0.3, 0])) * decks.UI
    lane["v(xhold0.xvtc.track_in)"] = square(time, falls, falls + 3 * decks.UI, low=1.8, high=0.0)
    with pytest.raises(BlockError, match="not steady"):
        clock((vectors, lane))


def test_clock_results_fail_when_the_line_stops_at_code_0():
    vectors, lane = synthetic_clock()
    vectors["v(out_c0)"] = np.zeros_like(vectors["time"])
    with pytest.raises(BlockError, match="even at code 0"):
        clock((vectors, lane))


# NOISE AND JITTER

def test_integrated_white_noise():
    frequency = np.linspace(1e6, 1e9, 1000)
    assert measure.integrated_noise(frequency, np.full(1000, 1e-9)) == pytest.approx(1e-9 * np.sqrt(999e6))
    with pytest.raises(BlockError):
        measure.integrated_noise(frequency, np.full(1000, np.nan))
    with pytest.raises(BlockError):
        measure.integrated_noise(frequency[::-1], np.full(1000, 1e-9))


def test_slew_of_one_direction():
    time = np.linspace(0, 2e-9, 20001)
    wave = np.interp(time, [0, 0.2e-9, 0.38e-9, 1.2e-9, 2.0e-9], [0, 0, 1.8, 1.8, 0])
    assert measure.slew_at_edges(time, wave, 0.9, True) == pytest.approx(1e10, rel=1e-3)
    assert measure.slew_at_edges(time, wave, 0.9, False) == pytest.approx(2.25e9, rel=1e-3)
    with pytest.raises(BlockError, match="never crosses"):
        measure.slew_at_edges(time, np.zeros_like(time), 0.9, True)


STAGES = [("start1", "fall"), ("start2", "rise"), ("stop1", "fall"), ("stop2", "rise")]


def noise_inputs():
    spectra = {"held": 0.3e-3, "start": 8e-3, "stop": 6e-3, "fall": 9e-3, "rise": 4e-3, "arbiter_a": 10e-3,
               "arbiter_b": 20e-3}
    slews = {"start": 8e9, "stop": 6e9, "start1": 3e9, "start2": 2e9, "stop1": 3e9, "stop2": 1e9,
             "arbiter_a": 10e9, "arbiter_b": 10e9}
    return spectra, slews


RAMPS = {"start": {"current_s": 0.3e-12, "reset_s": 0.4e-12}, "stop": {"current_s": 1.2e-12, "reset_s": 0.0}}
AMPLIFIER = {"start1": 3e-12, "start2": 2e-12, "stop1": 3e-12, "stop2": 4e-12}


def test_noise_terms_refer_each_part_through_its_gains():
    spectra, slews = noise_inputs()
    terms, total, times = results.noise_terms(spectra, 0.95, slews, 0.5, 4.0, RAMPS, AMPLIFIER)
    assert times["ramp_inverter"] == pytest.approx(np.sqrt(2))
    assert times["ramp_current"] == pytest.approx(np.sqrt(0.3 ** 2 + 1.2 ** 2))
    assert times["ramp_reset"] == pytest.approx(0.4)
    assert times["ramp"] == pytest.approx(np.sqrt(2 + 0.09 + 1.44 + 0.16))
    assert times["ta"] == pytest.approx(np.sqrt(3 ** 2 + 2 ** 2 + 3 ** 2 + 4 ** 2))
    assert times["arbiter"] == pytest.approx(np.sqrt(5))
    assert terms["hold"] == pytest.approx(0.3 / 0.95)
    assert terms["ramp"] == pytest.approx(np.sqrt(3.69) / 0.5)
    assert terms["ta"] == pytest.approx(np.sqrt(38) / 2.0)
    assert terms["arbiter"] == pytest.approx(np.sqrt(5) / 2.0)
    assert total == pytest.approx(np.sqrt(sum(v ** 2 for v in terms.values())))


def test_noise_terms_with_a_missing_or_flat_input_fail():
    spectra, slews = noise_inputs()
    del spectra["arbiter_b"]
    with pytest.raises(BlockError, match="arbiter_b was not measured"):
        results.noise_terms(spectra, 0.95, slews, 0.5, 4.0, RAMPS, AMPLIFIER)
    spectra, slews = noise_inputs()
    with pytest.raises(BlockError, match="time amplifier was not measured"):
        results.noise_terms(spectra, 0.95, slews, 0.5, 4.0, RAMPS, {})
    with pytest.raises(BlockError, match="stage's jitter"):
        results.noise_terms(spectra, 0.95, slews, 0.5, 4.0, RAMPS, {**AMPLIFIER, "stop2": -1e-12})
    spectra, slews = noise_inputs()
    slews["stop2"] = 0.0
    with pytest.raises(BlockError, match="no slew"):
        results.noise_terms(spectra, 0.95, slews, 0.5, 4.0, RAMPS, AMPLIFIER)
    with pytest.raises(BlockError, match="must be positive"):
        results.noise_terms(*noise_inputs()[:1], 0.95, noise_inputs()[1], -0.5, 4.0, RAMPS, AMPLIFIER)
    spectra, slews = noise_inputs()
    with pytest.raises(BlockError, match="stop ramp was not measured"):
        results.noise_terms(spectra, 0.95, slews, 0.5, 4.0, {"start": RAMPS["start"]}, AMPLIFIER)
    with pytest.raises(BlockError, match="finite"):
        results.noise_terms(spectra, 0.95, slews, 0.5, 4.0,
                            {**RAMPS, "stop": {"current_s": np.nan, "reset_s": 0.0}}, AMPLIFIER)


# RAMP NOISE

BAND = np.geomspace(1e6, 1e11, 51)      # the bench's 1 MHz to 100 GHz at ten points a decade
WHITE = 1e-23                           # A^2/Hz, one-sided


def test_white_current_noise_over_a_known_duration():
    density = np.full(BAND.size, np.sqrt(WHITE))
    for duration, current in ((100e-12, 200e-6), (350e-12, 45e-6)):
        expected = np.sqrt(WHITE * duration / 2) / current
        assert measure.ramp_jitter(BAND, density, duration, current) == pytest.approx(expected, rel=0.02)
        assert measure.integrated_charge(BAND, density, duration) == pytest.approx(np.sqrt(WHITE * duration / 2),
                                                                                  rel=0.02)


def test_doubling_the_duration_multiplies_the_jitter_by_root_two():
    density = np.full(BAND.size, np.sqrt(WHITE))
    short = measure.ramp_jitter(BAND, density, 120e-12, 100e-6)
    long = measure.ramp_jitter(BAND, density, 240e-12, 100e-6)
    assert long / short == pytest.approx(np.sqrt(2), rel=0.01)
    assert measure.ramp_jitter(BAND, density, 120e-12, 200e-6) == pytest.approx(short / 2, rel=1e-9)


def test_noise_far_below_the_ramp_rate_acts_as_a_fixed_current_error():
    # white from 1 to 100 MHz only: over 100 ps the current error stays put, so the charge is T times it
    frequency = np.geomspace(1e6, 1e11, 51)
    density = np.where(frequency <= 1e8, np.sqrt(WHITE), 0.0)
    band = np.sqrt(WHITE * (1e8 - 1e6))
    assert measure.integrated_charge(frequency, density, 100e-12) == pytest.approx(band * 100e-12, rel=0.02)


@pytest.mark.parametrize("frequency, density", [
    (BAND, np.full(BAND.size, np.nan)),
    (BAND, np.full(BAND.size, -1e-12)),
    (BAND, np.full(BAND.size - 1, 1e-12)),
    (BAND[::-1], np.full(BAND.size, 1e-12)),
    (np.concatenate([[0.0], BAND[1:]]), np.full(BAND.size, 1e-12)),
    (BAND[:1], np.full(1, 1e-12)),
    (np.array([]), np.array([])),
])
def test_garbled_or_missing_current_spectrum_fails(frequency, density):
    with pytest.raises(BlockError):
        measure.ramp_jitter(frequency, density, 100e-12, 100e-6)


@pytest.mark.parametrize("duration, current", [(0.0, 1e-4), (-100e-12, 1e-4), (np.nan, 1e-4), (100e-12, 0.0),
                                               (100e-12, -1e-4), (100e-12, np.nan)])
def test_non_positive_duration_or_current_fails(duration, current):
    with pytest.raises(BlockError):
        measure.ramp_jitter(BAND, np.full(BAND.size, np.sqrt(WHITE)), duration, current)


def synthetic_ramp(release=1.2e-9, slew=4e9, trip=1.1, delay=15e-12, vdd=1.8):
    """A ramp precharged to vdd with a 30 mV kick at release, falling at a fixed slew to 0.3 V, and its
    threshold inverter's output rising through mid-rail a fixed delay after the ramp passes trip."""
    time = np.arange(0, 2.5e-9, 1e-12)
    ramp = np.full(time.size, vdd)
    kick = (time >= release - 20e-12) & (time < release)
    ramp[kick] = vdd + 0.03 * (time[kick] - release + 20e-12) / 20e-12
    falling = time >= release
    ramp[falling] = np.maximum(vdd - slew * (time[falling] - release), 0.3)
    passed = release + (vdd - trip) / slew
    output = np.clip((time - passed - delay) * 60e9 + vdd / 2, 0, vdd)
    return time, ramp, output, passed


def test_ramp_timing_runs_from_release_to_the_trip_point():
    time, ramp, output, passed = synthetic_ramp()
    timing = measure.ramp_timing(time, ramp, output, 1.0e-9, 1.0e-9, 1.8, level=1.1)
    assert timing["crossing"] == pytest.approx(passed, abs=0.5e-12)
    assert timing["slew"] == pytest.approx(4e9, rel=1e-3)
    # the release is read where the ramp has fallen 2 % of its 0.7 V swing, 3.5 ps after it starts
    assert timing["release"] == pytest.approx(1.2e-9 + 0.014 / 4e9, abs=0.5e-12)
    assert timing["duration"] == pytest.approx(0.7 / 4e9 - 0.014 / 4e9, abs=1e-12)
    # from its peak, the kick of the release sets the level that the ramp falls from
    peak = measure.ramp_timing(time, ramp, output, 1.0e-9, 1.0e-9, 1.8, level=1.1, from_peak=True)
    assert peak["precharge"] == pytest.approx(1.83, abs=2e-3)
    assert peak["release"] == pytest.approx(1.2e-9, abs=1e-12)
    # without a trip point the inverter's output marks the crossing, one delay later
    late = measure.ramp_timing(time, ramp, output, 1.0e-9, 1.0e-9, 1.8)
    assert late["crossing"] == pytest.approx(passed + 15e-12, abs=0.5e-12)
    assert late["level"] == pytest.approx(1.1 - 4e9 * 15e-12, abs=2e-3)


def test_ramp_precharged_after_the_phase_edge_is_timed_from_its_peak():
    # the previous conversion leaves the ramp low, and it is precharged only 100 ps after the phase edge
    time, ramp, output, passed = synthetic_ramp()
    ramp = np.where(time < 1.1e-9, 0.0, ramp)
    ramp = np.where((time >= 1.1e-9) & (time < 1.15e-9), (time - 1.1e-9) / 50e-12 * 1.8, ramp)
    vectors = {"time": time, "v(x0.xvtc.ramp_in)": ramp, "v(x0.xvtc.ramp_ref)": ramp, "v(x0.start)": output,
               "v(x0.stop)": output, "v(x0.xvtc.held_in)": np.full(time.size, 1.3),
               "v(x0.xvtc.held_ref)": np.full(time.size, 1.25)}
    timings = results.ramp_timings(vectors, [1.0e-9], 1.8, 1.0e-9, {"start": 1.1, "stop": 1.1})
    assert timings["start"][0]["crossing"] == pytest.approx(passed, abs=0.5e-12)
    assert timings["stop"][0]["release"] == pytest.approx(1.2e-9, abs=1e-12)
    assert timings["start"][0]["held"] == pytest.approx((1.3, 1.25))
    with pytest.raises(BlockError, match="fell only"):
        measure.ramp_timing(time, ramp, output, 1.0e-9, 1.0e-9, 1.8, level=1.1)


def test_ramp_that_never_trips_or_never_leaves_its_precharge_fails():
    time, ramp, output, _ = synthetic_ramp()
    with pytest.raises(BlockError, match="no threshold crossing"):
        measure.ramp_timing(time, ramp, output, 1.0e-9, 1.0e-9, 1.8, level=0.2)
    with pytest.raises(BlockError, match="no threshold crossing"):
        measure.ramp_timing(time, np.full(time.size, 1.8), np.zeros(time.size), 1.0e-9, 1.0e-9, 1.8)
    with pytest.raises(BlockError, match="fell only"):
        measure.ramp_timing(time, ramp, output, 1.0e-9, 1.0e-9, 1.8, level=1.79)


@pytest.mark.parametrize("order", [1, -1])
def test_longest_ramp_of_each_side_is_taken(order):
    timings = {"start": [{"duration": 180e-12, "moment": 1}, {"duration": 240e-12, "moment": 2}][::order],
               "stop": [{"duration": 260e-12, "moment": 1}, {"duration": 150e-12, "moment": 2}][::order]}
    chosen = results.longest_ramps(timings)
    assert chosen["start"]["moment"] == 2 and chosen["stop"]["moment"] == 1
    with pytest.raises(BlockError, match="no stop ramp"):
        results.longest_ramps({"start": timings["start"], "stop": []})


def stage_edges(vdd=1.8):
    """A falling and a rising stage output, each reset to its rail before the phase edge at 1 ns, the falling
    one still in its reset at the edge, and their inputs."""
    time = np.arange(0, 2.5e-9, 1e-12)
    ramp_in = np.clip((time - 1.25e-9) * 40e9, 0, vdd)                      # start, rising
    fall = np.interp(time, [0, 0.95e-9, 1.05e-9, 1.3e-9, 1.39e-9, 2.5e-9], [0.2, 0.2, vdd, vdd, 0.0, 0.0])
    rise = np.interp(time, [0, 1.4e-9, 1.52e-9, 2.5e-9], [0.0, 0.0, vdd, vdd])
    return {"time": time, "v(x0.start)": ramp_in, "v(x0.xta.s1)": fall, "v(x0.xta.s2)": rise}


def test_stage_edges_run_from_the_start_of_each_swing_to_mid_rail():
    vectors = stage_edges()
    inputs = {"s1": "v(x0.start)", "s2": "v(x0.xta.s1)"}
    edges = results.stage_timings(vectors, [1e-9], 1.8, 1.5e-9, [("s1", "fall"), ("s2", "rise")], inputs)
    fall, rise = edges["s1"][0], edges["s2"][0]
    # the falling output swings 1.8 V in 90 ps and the rising one in 120 ps, each timed from 2 % of its
    # swing to mid-rail
    assert fall["duration"] == pytest.approx(0.98 * 45e-12, abs=0.5e-12)
    assert fall["slew"] == pytest.approx(1.8 / 90e-12, rel=1e-3)
    assert rise["duration"] == pytest.approx(0.98 * 60e-12, abs=0.5e-12)
    assert rise["crossing"] == pytest.approx(1.46e-9, abs=0.5e-12)
    assert fall["input"] == pytest.approx(1.8) and rise["input"] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(BlockError, match="input of time-amplifier stage s2"):
        results.stage_timings(vectors, [1e-9], 1.8, 1.5e-9, [("s2", "rise")], {"s1": "v(x0.start)"})
    with pytest.raises(BlockError, match="no vector"):
        results.stage_timings(vectors, [1e-9], 1.8, 1.5e-9, [("s3", "rise")], {"s3": "v(x0.xta.s2)"})


@pytest.mark.parametrize("order", [1, -1])
def test_longest_edge_of_each_stage_and_median_input_of_each_kind(order):
    edges = {"s1": [{"duration": 40e-12, "input": 1.5}, {"duration": 90e-12, "input": 1.3}][::order],
             "s2": [{"duration": 70e-12, "input": 0.1}, {"duration": 60e-12, "input": 0.3}][::order],
             "s3": [{"duration": 20e-12, "input": 1.7}, {"duration": 25e-12, "input": 1.6}][::order]}
    longest = results.longest_edges(edges)
    assert longest["s1"]["duration"] == 90e-12 and longest["s2"]["duration"] == 70e-12
    stages = [("s1", "fall"), ("s2", "rise"), ("s3", "fall")]
    assert results.stage_inputs(longest, stages, 1.8) == {"fall": pytest.approx(1.45), "rise": pytest.approx(0.1)}
    with pytest.raises(BlockError, match="no timed edge"):
        results.longest_edges({**edges, "s3": []})
    with pytest.raises(BlockError, match="no rise stage"):
        results.stage_inputs(longest, [("s1", "fall")], 1.8)


def test_stage_noise_of_each_stage_from_its_own_edge_and_kind():
    density = np.full(BAND.size, np.sqrt(WHITE))
    longest = {"s1": {"duration": 50e-12}, "s2": {"duration": 200e-12}}
    currents = {"fall": (BAND, density), "rise": (BAND, density / 2)}
    levels = {"current_fall": 120e-6, "current_rise": 30e-6}
    jitters = results.stage_noise(longest, [("s1", "fall"), ("s2", "rise")], currents, levels)
    assert jitters["s1"] == pytest.approx(np.sqrt(WHITE * 25e-12) / 120e-6, rel=0.02)
    assert jitters["s2"] == pytest.approx(np.sqrt(WHITE / 4 * 100e-12) / 30e-6, rel=0.02)
    with pytest.raises(BlockError, match="rise stage's current"):
        results.stage_noise(longest, [("s2", "rise")], currents, {"current_fall": 120e-6})
    with pytest.raises(BlockError, match="no rise current noise"):
        results.stage_noise(longest, [("s2", "rise")], {"fall": currents["fall"]}, levels)
    with pytest.raises(BlockError, match="a ramp current of"):
        results.stage_noise(longest, [("s1", "fall")], currents, {"current_fall": 0.0})


def test_ramp_noise_of_each_side_from_its_own_duration_and_current():
    density = np.full(BAND.size, np.sqrt(WHITE))
    ramps = {"start": {"duration": 100e-12, "slew": 5e9}, "stop": {"duration": 400e-12, "slew": 2e9}}
    currents = {"start": (BAND, density), "stop": (BAND, density)}
    levels = {"current_start": 250e-6, "current_stop": 100e-6}
    parts = results.ramp_noise(ramps, currents, levels, {"start": 0.5e-3, "stop": 0.2e-3})
    assert parts["start"]["current_s"] == pytest.approx(np.sqrt(WHITE * 50e-12) / 250e-6, rel=0.02)
    assert parts["stop"]["current_s"] == pytest.approx(np.sqrt(WHITE * 200e-12) / 100e-6, rel=0.02)
    assert parts["start"]["reset_s"] == pytest.approx(0.1e-12) and parts["stop"]["reset_s"] == pytest.approx(0.1e-12)
    assert parts["start"]["capacitance_f"] == pytest.approx(50e-15)
    with pytest.raises(BlockError, match="stop ramp's current"):
        results.ramp_noise(ramps, currents, {"current_start": 250e-6}, {"start": 0.5e-3, "stop": 0.2e-3})
    with pytest.raises(BlockError, match="a ramp current of"):
        results.ramp_noise(ramps, currents, {**levels, "current_stop": -100e-6}, {"start": 0.5e-3, "stop": 0.2e-3})
    with pytest.raises(BlockError, match="not measured"):
        results.ramp_noise(ramps, {"start": currents["start"]}, levels, {"start": 0.5e-3, "stop": 0.2e-3})


def test_crossing_slews_take_each_edge_in_its_own_direction():
    time = np.linspace(0, 4e-9, 40001)

    def edge(at, rate, rising):
        up = np.clip((time - at) * rate, 0, 1.8)
        return up if rising else 1.8 - up

    vectors = {"time": time, "v(x0.start)": edge(1e-9, 9e9, True),
               "v(x0.stop)": edge(1.1e-9, 7e9, True),
               "v(x0.xta.start1)": edge(1.2e-9, 3e9, False), "v(x0.xta.start2)": edge(1.4e-9, 2e9, True),
               "v(x0.xta.stop1)": edge(1.3e-9, 3e9, False), "v(x0.xta.stop2)": edge(1.6e-9, 1e9, True),
               "v(x0.xtdc.xa3.a)": edge(2e-9, 11e9, False), "v(x0.xtdc.xa3.b)": np.full_like(time, 1.8)}
    # the reset edges run the other way and must not count
    vectors["v(x0.start)"] = np.where(time > 3e-9, edge(3e-9, 40e9, False), vectors["v(x0.start)"])
    slews = results.crossing_slews(vectors, 1.8, STAGES, "xa3")
    assert slews["start"] == pytest.approx(9e9, rel=1e-3) and slews["stop"] == pytest.approx(7e9, rel=1e-3)
    assert slews["start1"] == pytest.approx(3e9, rel=1e-3) and slews["stop2"] == pytest.approx(1e9, rel=1e-3)
    assert slews["arbiter_a"] == pytest.approx(11e9, rel=1e-3) == slews["arbiter_b"]
    vectors["v(x0.xtdc.xa3.a)"] = np.full_like(time, 1.8)
    with pytest.raises(BlockError, match="neither latch node"):
        results.crossing_slews(vectors, 1.8, STAGES, "xa3")
    del vectors["v(x0.xta.stop2)"]
    with pytest.raises(BlockError, match="no vector"):
        results.crossing_slews(vectors, 1.8, STAGES, "xa3")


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


# DECKS AND ENTRY POINT

NETLIST = """.subckt clk_delay in d0 d1 d2 d3 d4 d5 out vdd vss
xs_in in n_in vdd vss clk_delay_inv
xs0 n_in n0 vdd vss clk_delay_inv
xs1 n0 n1 vdd vss clk_delay_inv
xdrv n1 out vdd vss clk_delay_driver
xt0 n0 vss vss vdd vdd vss clk_delay_tap
xt1 n1 vss vss vdd vdd vss clk_delay_tap
xt2 n0 vss vss vdd vdd vss clk_delay_tap
.ends clk_delay
.subckt rx_pad pad vtt vref
+ vdd vss
r1 pad vtt 100
.ends rx_pad
"""


def test_cell_ports_and_instances(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    ports = decks.cell_ports(path)
    assert ports["rx_pad"] == ["pad", "vtt", "vref", "vdd", "vss"]
    line = decks.instance("xp", "rx_pad", ports, {"pad": "a", "vtt": "b", "vref": "c", "vdd": "d", "vss": "0"})
    assert line == "xp a b c d 0 rx_pad"
    with pytest.raises(decks.DeckError):
        decks.instance("xp", "rx_pad", ports, {"pad": "a"})
    with pytest.raises(decks.DeckError):
        decks.instance("xv", "vtc", ports, {})


def test_line_structure_follows_the_chain(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    chain, taps = decks.line_structure(path)
    assert chain == ["in", "n_in", "n0", "n1", "out"]
    assert taps == ["n0", "n1", "n0"]
    path.write_text(NETLIST.replace("xs1 n0 n1", "xs1 n5 n1"))
    with pytest.raises(decks.DeckError):
        decks.line_structure(path)


def test_missing_inputs_stop_the_bench(tmp_path, monkeypatch):
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.run_model(tmp_path, header=tmp_path / "none.spice", netlist=tmp_path / "none.spice",
                              corner="tt", vdd=1.8)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1


def test_failed_simulation_stops_the_bench(tmp_path):
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.simulate(tmp_path, "broken", "* broken deck\nr1 a 0 1k\nx1 a b missing_cell\n.end\n")


# MERGED RUNS

def test_merged_runs_keep_each_wave_on_the_union_of_points():
    first = {"time": np.array([0.0, 1.0, 2.0]), "v(a)": np.array([0.0, 2.0, 4.0])}
    second = {"time": np.array([0.0, 0.5, 2.0]), "v(b)": np.array([1.0, 1.0, 3.0])}
    merged = measure.merged_runs(first, second)
    assert np.allclose(merged["time"], [0.0, 0.5, 1.0, 2.0])
    assert np.allclose(merged["v(a)"], [0.0, 1.0, 2.0, 4.0])
    assert np.allclose(merged["v(b)"], [1.0, 1.0, 1.0 + 2.0 / 3.0, 3.0])
    swapped = measure.merged_runs(second, first)
    assert np.allclose(swapped["v(a)"], merged["v(a)"]) and np.allclose(swapped["v(b)"], merged["v(b)"])


def test_merged_runs_refuse_a_shared_name_or_another_span():
    first = {"time": np.array([0.0, 2.0]), "v(a)": np.array([0.0, 1.0])}
    with pytest.raises(BlockError, match="both runs hold"):
        measure.merged_runs(first, {"time": np.array([0.0, 2.0]), "v(a)": np.array([0.0, 1.0])})
    with pytest.raises(BlockError, match="same time"):
        measure.merged_runs(first, {"time": np.array([0.0, 1.5]), "v(b)": np.array([0.0, 1.0])})


def test_fixed_lines_stop_low_and_are_flushed():
    points = decks.clock_points(1.8, decks.DRIVEN_PERIODS)
    last_rise = max(t for (t, v), (_, before) in zip(points[1:], points) if v > before)
    assert last_rise == pytest.approx(decks.CLOCK_START + (decks.DRIVEN_PERIODS - 1) * decks.PERIOD + 40e-12)
    assert points[-1][1] == pytest.approx(0.9 - decks.CLOCK_SWING)
    # a latency of 3.7 periods (code 48 at ss) must leave MEASURED_PERIODS after it and flush within the run
    assert 4 + decks.MEASURED_PERIODS < decks.DRIVEN_PERIODS
    assert decks.LINE_STOP - (decks.CLOCK_START + decks.DRIVEN_PERIODS * decks.PERIOD) > 4.5 * decks.PERIOD
    assert sorted(n for deck in decks.LINE_DECKS for n in deck) == sorted(decks.LINES)


def test_carry_after_the_clock_stops_fails(monkeypatch):
    monkeypatch.setattr(decks, "DRIVEN_PERIODS", 5)
    with pytest.raises(BlockError, match="line carry: the clock stops in period 5"):
        clock(synthetic_clock())


CROSSING_CELLS = {
    "vtc": "vin vref clk cal lvl_up lvl_dn trim0 trim1 trim2 trim3 trim4 range0 range1 start stop vdd vss",
    "time_amp": "start_in stop_in en start_out stop_out vdd vss",
    "time_amp_fall": "in out fast en vdd vss", "time_amp_rise": "in out slow enb vdd vss",
    "tdc_head": "in out vdd vss", "tdc_gate": "in rstb out vdd vss", "tdc_arbiter": "start stop q vdd vss",
    "timing_gen": "phase_k phase_k1 sel_in en rst clk_a clk_b sel_out vdd vss"}


def test_crossing_noise_deck_holds_every_output_at_mid_rail(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {name} {pins}\n.ends {name}\n" for name, pins in CROSSING_CELLS.items()))
    monkeypatch.setattr(decks, "sublane_wires", lambda: ["cwire_en en vss 6f"])
    held = {"start": (1.21, 1.32), "stop": (1.35, 1.30)}
    deck = decks.crossing_noise_deck("h.spice", path, 1.8, "tt", 2, held)
    assert "klu" not in deck.lower()
    assert "x1 vtt vtt phase phase 0 0 0 0 0 0 vdd 0 vdd 0 0 sel1 vdd 0 light_chain" in deck
    assert "x2 vtt vtt phase phase 0 0 0 0 0 0 vdd 0 vdd 0 0 sel2 vdd 0 light_chain" in deck
    assert "vheld_in1 held_in1 0 1.21000" in deck and "vheld_ref1 held_ref1 0 1.32000" in deck
    assert "vheld_in2 held_in2 0 1.35000" in deck and "vheld_ref2 held_ref2 0 1.30000" in deck
    for name, node, output in decks.CROSSINGS + decks.IDLE_RAMPS:
        assert f"eservo_{name} servo_{name} vtt {output} vtt {decks.SERVO_GAIN}" in deck
    for name, node, output in decks.CROSSINGS:
        assert f"noise v({output}) vnoise_ref" in deck and f"write noise_{name}.raw" in deck
    # the ramp nodes and stage outputs are held for AC through their sense sources, every input directly
    assert "vsense_start hold_start x1.xvtc.ramp_in 0" in deck and "vsense_stop hold_stop x2.xvtc.ramp_ref 0" in deck
    assert "hsense_stop sense_stop 0 vsense_stop 1" in deck and "cbias_start hold_start 0 1n" in deck
    assert "lservo_start hold_start servo_start 1k" in deck and "cbias_stop_idle x1.xvtc.ramp_ref 0 1n" in deck
    assert "vsense_fall hold_fall fall_out 0" in deck and "lhold_rise hold_rise vtt 1k" in deck
    assert "vinput_fall input_fall 0 1.80000" in deck and "vinput_rise input_rise 0 0.00000" in deck
    assert "linput_fall input_fall fall_in 1k" in deck and "cinput_rise rise_in 0 1n" in deck
    assert "eservo_fall" not in deck
    assert "noise v(sense_start) vnoise_ref" in deck and "write noise_stop_current.raw" in deck
    assert "write noise_fall_current.raw" in deck and "write noise_rise_current.raw" in deck
    assert "let current_stop = i(vsense_stop)" in deck and "let level_start = v(x1.xvtc.ramp_in)" in deck
    # the rising stage pushes its current out through the sense source
    assert "let current_rise = -i(vsense_rise)" in deck and "let current_fall = i(vsense_fall)" in deck
    assert deck.count("setplot noise") == len(decks.CROSSINGS) + 4 and "setplot noise15" in deck
    deck = decks.crossing_noise_deck("h.spice", path, 1.8, "tt", 2, held, {"fall": 1.33, "rise": 0.17})
    assert "vinput_fall input_fall 0 1.33000" in deck and "vinput_rise input_rise 0 0.17000" in deck
    with pytest.raises(decks.DeckError, match="rise stage"):
        decks.crossing_noise_deck("h.spice", path, 1.8, "tt", 2, held, {"fall": 1.33})
    with pytest.raises(decks.DeckError, match="stop ramp"):
        decks.crossing_noise_deck("h.spice", path, 1.8, "tt", 2, {"start": (1.2, 1.3)})
    with pytest.raises(decks.DeckError, match="outside the rails"):
        decks.crossing_noise_deck("h.spice", path, 1.8, "tt", 2, {"start": (1.2, 1.3), "stop": (1.9, 1.3)})
    path.write_text(path.read_text().replace(".subckt tdc_arbiter", ".subckt tdc_mutex"))
    with pytest.raises(decks.DeckError, match="no tdc_arbiter"):
        decks.crossing_noise_deck("h.spice", path, 1.8, "tt", 2, held)


def test_noise_runs_as_a_chain_deck_and_a_clock_deck(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    cells = {"vtc": "vin vref clk cal lvl_up lvl_dn trim0 trim1 trim2 trim3 trim4 range0 range1 start stop vdd vss",
             "time_amp": "start_in stop_in en start_out stop_out vdd vss",
             "tdc": "start stop rst q0 q1 q2 q3 q4 q5 q6 vdd vss",
             "timing_gen": "phase_k phase_k1 sel_in en rst clk_a clk_b sel_out vdd vss",
             "clk_rx_buffer": "in out vdd vss"}
    path.write_text(NETLIST + "".join(f".subckt {name} {pins}\n.ends {name}\n" for name, pins in cells.items()))
    monkeypatch.setattr(decks, "sublane_wires", lambda: ["cwire_en en vss 6f"])
    data, clock = decks.noise_decks("h.spice", path, 1.8, "tt", True)
    assert "model_chain" in data and "xline" not in data and "noise v(x0.xvtc.held_in" in data
    assert "noise v(x0.xvtc.ramp_in) vdata" in data and "write noise_stop_reset.raw" in data
    assert "model_chain" not in clock and "xline buffered" in clock and "noise v(stage_out)" in clock
    assert "\nop\n" not in data + clock
    _, clock = decks.noise_decks("h.spice", path, 1.8, "tt", False)
    assert "stage_out" not in clock and "noise_buffer.raw" in clock


def test_trim_conversions_read_past_the_sweep_are_counted_apart():
    vin = np.linspace(-100, 100, 11)
    curve = measure.Curve(vin, 40 + 0.5 * vin, "straight")
    offsets = measure.trim_offsets(curve, {0: [{"vin_mv": 150.0, "lead_ps": 40 + 0.5 * 180},
                                               {"vin_mv": 0.0, "lead_ps": 40 + 0.5 * 30}]})
    assert offsets[0] == pytest.approx((30.0, 0.0))
    assert curve.extrapolated == [] and curve.read_past_ends == pytest.approx([180.0])
    assert curve.input_at(40 + 0.5 * 130)[0] == pytest.approx(130.0)
    assert curve.extrapolated == pytest.approx([130.0])
    levels = results.dither_inputs(curve, count=4)
    assert curve.extrapolated == pytest.approx([130.0]) and len(curve.read_past_ends) == 1 + sum(
        not -100 <= v <= 100 for v in levels)


def test_cal_level_between_measured_trims_is_linear_in_the_code():
    vin = np.linspace(-100, 100, 11)
    curve = measure.Curve(vin, 40 + 0.5 * vin, "straight")
    offsets = {0: (30.0, 0.0), 16: (0.0, 0.0), 31: (-30.0, 0.0)}
    # at trim 8 the curve is moved by 15 mV, so a lead of 40 ps is reached 15 mV lower
    assert measure.equivalent_input(curve, offsets, 8, 40.0) == pytest.approx(-15.0)
    assert measure.equivalent_input(curve, offsets, 16, 42.0) == pytest.approx(4.0)
    assert measure.equivalent_input(curve, offsets, 31, 40.0) == pytest.approx(30.0)
    with pytest.raises(BlockError, match="outside the measured codes"):
        measure.equivalent_input(curve, {15: (0.0, 0.0), 16: (0.0, 0.0)}, 20, 40.0)


@pytest.mark.parametrize("zero, pin", [(320.0, "lvl_up"), (-260.0, "lvl_dn")])
def test_level_shift_sweep_past_the_input_limit_names_it(zero, pin):
    with pytest.raises(BlockError, match=rf"range 2: the {pin} sweep around the sign boundary at {zero:.1f} mV "
                                         rf"needs inputs .* past the bench's input limits of -350 and \+450 mV"):
        decks.shift_schedule(2, zero, [0.0])


def test_dither_past_the_input_limit_fails_and_inputs_are_never_clamped():
    with pytest.raises(BlockError, match=r"range 1: .* up to 480 mV, past the bench's input limits"):
        decks.shift_schedule(1, 10.0, [0.0, 480.0])
    slots = decks.shift_schedule(1, 250.0, [0.0])
    ups = [slot.vin_mv for slot in slots if slot.tag == "up"]
    assert ups == [250.0 + decks.SHIFT_MV + v for v in decks.SHIFT_SPAN_MV]


def test_a_chain_whose_sign_boundary_lies_high_stops_at_the_input_limit(monkeypatch):
    monkeypatch.setitem(globals(), "ZERO_MV", 300.0)
    with pytest.raises(BlockError, match=r"lvl_up sweep .* input limits of -350 and \+450 mV"):
        synthetic_run()


def test_amplifier_stages_and_their_inputs_from_one_parse(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt time_amp start_in stop_in en start_out stop_out vdd vss\n"
                       "xs0 start_in s0 0 en vdd vss time_amp_first\n"
                       "xs1 s0 s1 vdd 0 vdd vss time_amp_rise\n"
                       "xf0 stop_in f0 0 en vdd vss time_amp_fall\n"
                       "xout s1 start_out vdd vss inverter\n"
                       ".ends time_amp\n")
    assert decks.amplifier_stages(netlist) == [("s0", "fall"), ("s1", "rise"), ("f0", "fall")]
    assert decks.amplifier_inputs(netlist) == {"s0": "v(x0.start)", "s1": "v(x0.xta.s0)", "f0": "v(x0.stop)"}
    netlist.write_text(".subckt time_amp a b\nxs0 a s0 0 time_amp_fall\n.ends\n")
    with pytest.raises(decks.DeckError, match="time_amp_rise"):
        decks.amplifier_stages(netlist)
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(decks.DeckError, match="no time_amp"):
        decks.amplifier_inputs(netlist)


def test_trim_is_an_input_shift_of_the_curve():
    vin = np.linspace(-100, 100, 11)
    curve = measure.Curve(vin, 40 + 0.5 * vin - 1e-3 * vin ** 2, "concave")

    def lead(v, shift):
        return 40 + 0.5 * (v + shift) - 1e-3 * (v + shift) ** 2

    offsets = measure.trim_offsets(curve, {0: [{"vin_mv": 0.0, "lead_ps": lead(0.0, -12.0)},
                                               {"vin_mv": 40.0, "lead_ps": lead(40.0, -12.0)}]})
    shift, scale = offsets[0]
    assert shift == pytest.approx(-12.0, abs=0.05) and scale == pytest.approx(0.0, abs=1e-3)
    assert curve.input_at(lead(20.0, -12.0), shift, scale)[0] == pytest.approx(20.0, abs=0.05)
    assert curve.input_at(lead(20.0, +12.0), 12.0, 0.0)[0] == pytest.approx(20.0, abs=0.05)
    # a curve that flattens at its ends stays usable under a trim that moves it the other way
    flat = measure.Curve(vin, 60 * np.tanh(vin / 80), "flattening")
    assert np.all(np.diff(flat.input_at(np.linspace(-40, 40, 9), 25.0, -0.1)) > 0)
    with pytest.raises(BlockError):
        curve.input_at(10.0, 0.0, -1.0)
