import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane_measure as measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UI = 625e-12


# PRBS

def test_prbs15_period_and_balance():
    bits = measure.prbs15(1, 2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert np.count_nonzero(bits[:32767]) == 16384
    assert not np.array_equal(bits[:100], bits[1:101])


def test_prbs15_known_start():
    # from state 1 the feedback of taps 15 and 14 stays 0 until the one reaches bit 13
    bits = measure.prbs15(1, 16)
    assert list(bits) == [0] * 13 + [1, 1, 0]


def test_prbs15_rejects_zero_seed():
    with pytest.raises(measure.MeasureError):
        measure.prbs15(0, 10)


# COMPARISON

def sent_stream(count=400):
    return measure.prbs15(0x1A7F, count)


def test_planted_errors_are_counted_where_they_are():
    sent = sent_stream()
    received = sent[:300].copy()
    for position in (30, 31, 150, 299):
        received[position] ^= 1
    result = measure.align(received, sent, skip=20, max_lag=40)
    assert result.aligned and not result.inverted
    assert result.lag == 0
    assert result.errors == 4
    assert result.compared == 280
    assert result.error_positions == [30, 31, 150, 299]


def test_errors_before_start_up_are_not_counted():
    sent = sent_stream()
    received = sent[:300].copy()
    received[:20] ^= 1
    result = measure.align(received, sent, skip=20, max_lag=40)
    assert result.errors == 0 and result.compared == 280


def test_lagged_stream_is_aligned():
    sent = sent_stream()
    received = sent[37:337].copy()
    received[100] ^= 1
    result = measure.align(received, sent, skip=10, max_lag=64)
    assert result.lag == 37
    assert result.first_sent == 47
    assert result.errors == 1
    assert result.error_positions == [100]


def test_inverted_stream_is_reported_with_its_errors():
    sent = sent_stream()
    received = 1 - sent[5:305]
    result = measure.align(received, sent, skip=0, max_lag=20)
    assert result.inverted and not result.aligned
    assert result.lag == 5
    assert result.errors == 300
    assert "inverted" in result.message()


def test_lag_outside_window_is_no_alignment():
    sent = sent_stream(600)
    received = sent[200:450].copy()
    result = measure.align(received, sent, skip=0, max_lag=64)
    assert not result.aligned and not result.inverted
    assert 0.3 < result.errors / result.compared < 0.7
    assert "no alignment" in result.message()


def test_too_few_bits_fail():
    sent = sent_stream()
    with pytest.raises(measure.MeasureError):
        measure.align(sent[:10], sent, skip=10, max_lag=5)
    with pytest.raises(measure.MeasureError):
        measure.align(sent[:50], sent[:20], skip=0, max_lag=5)


def test_bits_other_than_zero_and_one_fail():
    sent = sent_stream()
    received = sent[:100].copy()
    received[3] = 2
    with pytest.raises(measure.MeasureError):
        measure.align(received, sent, skip=0, max_lag=5)


# NEIGHBOURS

def test_quieter_neighbour_in_both_orders():
    busy = np.array([0, 1] * 20, dtype=np.int8)            # 39 transitions
    calm = np.array([0, 0, 1, 1] * 10, dtype=np.int8)      # 19 transitions
    assert measure.quieter_neighbour(busy, calm, 0, 40) == (19, 1)
    assert measure.quieter_neighbour(calm, busy, 0, 40) == (19, 0)


def test_transitions_count_only_inside_the_window():
    bits = np.array([1, 0, 0, 0, 1, 1, 0, 1], dtype=np.int8)
    assert measure.transitions(bits, 2, 4) == 1
    assert measure.transitions(bits, 0, 8) == 4
    with pytest.raises(measure.MeasureError):
        measure.transitions(bits, 4, 8)


# ENERGY

def current_waveform():
    # 1 mA drawn from VDD with a 2 mA, 100 ps spike every ns; VTT sources 3 mA for a quarter
    # of each ns and sinks 0.5 mA for the rest
    time = np.linspace(0, 10e-9, 100001)
    phase = time % 1e-9
    vdd_current = 1e-3 + np.where(phase < 100e-12, 2e-3, 0.0)
    vtt_current = np.where(phase < 250e-12, 3e-3, -0.5e-3)
    return time, vdd_current, vtt_current


def test_receiver_energy_known_answer():
    time, vdd_current, vtt_current = current_waveform()
    energy = measure.receiver_energy(time, vdd_current, vtt_current, 1.8, 2e-9, 6e-9)
    # VDD: 4 ns x 1 mA + 4 x 0.2 pC; VTT sourced: 4 x 0.75 pC
    expected = 1.8 * (4e-12 + 0.8e-12 + 3e-12)
    assert energy == pytest.approx(expected, rel=0.01)


def test_receiver_energy_catches_a_flipped_vtt_current():
    time, vdd_current, vtt_current = current_waveform()
    right = measure.receiver_energy(time, vdd_current, vtt_current, 1.8, 2e-9, 6e-9)
    flipped = measure.receiver_energy(time, vdd_current, -vtt_current, 1.8, 2e-9, 6e-9)
    assert flipped == pytest.approx(1.8 * (4.8e-12 + 1.5e-12), rel=0.01)
    assert abs(right - flipped) > 0.1 * right


def test_supply_energy_scales_with_voltage_and_interval():
    time, vdd_current, _ = current_waveform()
    one = measure.supply_energy(time, vdd_current, 1.8, 2e-9, 4e-9)
    two = measure.supply_energy(time, vdd_current, 1.8, 2e-9, 6e-9)
    assert one == pytest.approx(1.8 * 2.4e-12, rel=0.01)
    assert two == pytest.approx(2 * one, rel=0.01)


def test_energy_interval_outside_the_run_fails():
    time, vdd_current, vtt_current = current_waveform()
    with pytest.raises(measure.MeasureError):
        measure.receiver_energy(time, vdd_current, vtt_current, 1.8, 5e-9, 12e-9)


# WAVEFORMS AND DECODE

def test_crossings_find_the_right_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.5, rising=True) == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.5, rising=False) == pytest.approx([2.5])


def test_bank_codes_order_a_before_b():
    time = np.linspace(0, 20e-9, 2001)
    clk200 = np.where((time % 5e-9) < 2.5e-9, 0.0, 1.8)
    clk200[time < 5e-9] = 0.0
    level = lambda on: np.full_like(time, 1.8 if on else 0.0)  # noqa: E731
    bank_a = [[level(i < code) for i in range(7)] for code in (7, 0, 5, 2)]
    bank_b = [[level(i < code) for i in range(7)] for code in (0, 4, 3, 6)]
    times, codes = measure.bank_codes(time, bank_a, bank_b, clk200, 1.8)
    assert codes[:2].tolist() == [[7, 0, 5, 2], [0, 4, 3, 6]]
    assert times[0] == pytest.approx(7.5e-9, abs=1e-11) and times[1] == pytest.approx(10e-9, abs=1e-11)


def test_nearest_shift_in_both_orders():
    first = [1.0, 2.0, 3.0]
    second = [1.1, 2.0, 2.7, 9.0]
    assert measure.nearest_shift(first, second) == pytest.approx(0.3)
    assert measure.nearest_shift(second, first) == pytest.approx(6.0)
    with pytest.raises(measure.MeasureError):
        measure.nearest_shift([], second)


def test_word_decode_takes_valid_words_oldest_bit_first():
    time = np.linspace(0, 40e-9, 4001)
    clk_word = np.where((time % 10e-9) < 5e-9, 1.8, 0.0)
    valid = np.where(time > 12e-9, 1.8, 0.0)
    word = 0x8001
    data = [np.full_like(time, 1.8 if (word >> i) & 1 else 0.0) for i in range(16)]
    bits = measure.decode_words(time, data, valid, clk_word, 1.8)
    assert bits.size == 48
    assert list(bits[:16]) == [1] + [0] * 14 + [1]


def test_sampled_eye_height():
    assert measure.sampled_eye([0.10, 0.12, -0.09, -0.11], [1, 1, 0, 0]) == pytest.approx(0.19)
    assert measure.sampled_eye([0.10, -0.02, 0.03, -0.11], [1, 1, 0, 0]) == pytest.approx(-0.05)
    with pytest.raises(measure.MeasureError):
        measure.sampled_eye([0.1, 0.2], [1, 1])


# RAW FILES

def write_binary_raw(path, names, table):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(table.astype("<f8").tobytes())


def test_raw_round_trip(tmp_path):
    table = np.array([[0.0, 1.0, -1e-3], [1e-12, 1.5, -2e-3], [2e-12, 1.8, -3e-3]])
    write_binary_raw(tmp_path / "a.raw", ["time", "v(pad_data)", "i(vrx)"], table)
    vectors = measure.read_raw(tmp_path / "a.raw")
    assert vectors["v(pad_data)"] == pytest.approx([1.0, 1.5, 1.8])
    assert vectors["i(vrx)"][2] == pytest.approx(-3e-3)


def test_raw_ascii(tmp_path):
    text = ("Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0.0\n\t1.0\n1\t1e-12\n\t2.0\n")
    (tmp_path / "a.raw").write_text(text)
    assert measure.read_raw(tmp_path / "a.raw")["v(a)"] == pytest.approx([1.0, 2.0])


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_raw(tmp_path / "none.raw")


def test_truncated_raw_fails(tmp_path):
    table = np.array([[0.0, 1.0], [1e-12, 1.5], [2e-12, 1.8]])
    write_binary_raw(tmp_path / "a.raw", ["time", "v(a)"], table)
    content = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(content[:-8])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "b.raw")


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "a.raw").write_bytes(b"\x00\x13 this is not a raw file\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "a.raw")
    text = ("Title: test\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
            "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0.0\n\tnonsense\n")
    (tmp_path / "b.raw").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "b.raw")


def test_missing_vector_fails(tmp_path):
    table = np.array([[0.0, 1.0], [1e-12, 1.5]])
    write_binary_raw(tmp_path / "a.raw", ["time", "v(a)"], table)
    with pytest.raises(measure.MeasureError, match="not saved"):
        measure.vector(measure.read_raw(tmp_path / "a.raw"), "v(b)")


# LANE FIGURES
# The synthetic run (tests/cases/lane_synthetic.py) sends the lane's PRBS streams and decides the
# victim at lag 37 with errors planted at received bits 5, 70, 127 and 140, after three invalid
# words of noise. Its supplies draw known currents inside the compared bits and far more outside.

def synthetic_sent():
    seeds = {"a1": 0x2D41, "v": 0x1A7F, "a2": 0x6C05}
    return {name: measure.prbs15(seed, 400) for name, seed in seeds.items()}


def synthetic_figures(analog=None, latency_ui=14, settled_ui=30):
    analog = analog or measure.read_raw(CASES / "lane_synthetic_analog.raw")
    words = measure.read_raw(CASES / "lane_synthetic_words.raw")
    return measure.lane_figures(analog, words, synthetic_sent(), vdd=1.8, ui=UI, count=128, max_lag=64,
                                latency_ui=latency_ui, settled_ui=settled_ui)


def test_synthetic_run_errors_at_the_planted_lag():
    figures, result = synthetic_figures()
    assert result.lag == 37 and result.first_sent == 37
    assert result.error_positions == [5, 70, 127]
    assert figures["bit_errors"] == 3
    assert figures["bits_compared"] == 128
    assert figures["data_rate_gbps"] == pytest.approx(1.6)


def test_synthetic_run_energy_over_the_compared_bits():
    figures, _ = synthetic_figures()
    # 80 ns at 4 mA, 128 spikes of 2 mA x 125 ps, 64 UIs of 3 mA sourced by VTT; the 1 mA it sinks is free
    assert figures["rx_energy_pj_per_bit"] == pytest.approx(1.8 * (320 + 32 + 120) / 128, rel=1e-4)
    assert figures["driver_energy_pj_per_bit"] == pytest.approx(1.8 * 160 / 128, rel=1e-4)


def test_synthetic_run_quieter_neighbour():
    figures, _ = synthetic_figures()
    sent = synthetic_sent()
    assert measure.transitions(sent["a1"], 37, 128) == 63
    assert measure.transitions(sent["a2"], 37, 128) == 73
    assert figures["aggressor_transitions"] == 63


def test_compared_bits_must_reach_the_banks_inside_the_run():
    analog = measure.read_raw(CASES / "lane_synthetic_analog.raw")
    with pytest.raises(measure.MeasureError, match="after the transistor run ends"):
        synthetic_figures(latency_ui=16)
    short = {name: values[analog["time"] < 170 * UI] for name, values in analog.items()}
    with pytest.raises(measure.MeasureError, match="after the transistor run ends"):
        synthetic_figures(short)


def test_compared_bits_must_start_after_the_receiver_settles():
    assert synthetic_figures(settled_ui=37)[1].first_sent == 37
    with pytest.raises(measure.MeasureError, match="before the receiver settles"):
        synthetic_figures(settled_ui=38)


def test_too_few_decided_bits_fail():
    analog = measure.read_raw(CASES / "lane_synthetic_analog.raw")
    words = measure.read_raw(CASES / "lane_synthetic_words.raw")
    with pytest.raises(measure.MeasureError, match="decided 160 bits"):
        measure.lane_figures(analog, words, synthetic_sent(), vdd=1.8, ui=UI, count=200, max_lag=64, latency_ui=14,
                             settled_ui=30)


def test_missing_supply_current_fails():
    analog = measure.read_raw(CASES / "lane_synthetic_analog.raw")
    del analog["i(vtt)"]
    with pytest.raises(measure.MeasureError, match="i\\(vtt\\) was not saved"):
        synthetic_figures(analog)


# REPLAY

def test_replay_agrees_with_the_words_decided_in_the_run():
    words = measure.read_raw(CASES / "lane_synthetic_words.raw")
    in_run = {name: values[words["time"] < 80e-9] for name, values in words.items()}
    assert measure.replay_agrees(in_run, words, 1.8) == 5


def test_replay_with_another_word_fails():
    words = measure.read_raw(CASES / "lane_synthetic_words.raw")
    in_run = {name: values[words["time"] < 80e-9].copy() for name, values in words.items()}
    inside = (in_run["time"] > 60e-9) & (in_run["time"] < 70e-9)
    in_run["v(data_9)"][inside] = 1.8 - in_run["v(data_9)"][inside]
    with pytest.raises(measure.MeasureError, match="different word at 64.750 ns"):
        measure.replay_agrees(in_run, words, 1.8)


def test_replay_missing_a_word_fails():
    words = measure.read_raw(CASES / "lane_synthetic_words.raw")
    replay = {name: values.copy() for name, values in words.items()}
    replay["v(data_valid)"][(words["time"] > 50e-9) & (words["time"] < 60e-9)] = 0.0
    with pytest.raises(measure.MeasureError, match="no word at 54.750 ns"):
        measure.replay_agrees(words, replay, 1.8)


# SETTINGS

def settings_text(**changes):
    lines = [f"threshold {h} {10 + h}" for h in range(16)] + [f"trim {k} {3 + k}" for k in range(4)]
    lines += [f"range {k} {k}" for k in range(4)] + ["delay 41"]
    text = "# lane settings\n" + "\n".join(lines) + "\n"
    for old, new in changes.items():
        text = text.replace(old.replace("_", " "), new)
    return text


def test_settings_are_read_by_index(tmp_path):
    (tmp_path / "s.txt").write_text(settings_text())
    settings = measure.read_settings(tmp_path / "s.txt")
    assert settings["threshold"] == [10 + h for h in range(16)]
    assert settings["trim"] == [3, 4, 5, 6]
    assert settings["range"] == [0, 1, 2, 3]
    assert settings["delay"] == 41


def test_project_settings_file_is_complete():
    settings = measure.read_settings(CASES / "lane_config.txt")
    assert None not in settings["range"] and settings["delay"] is not None


@pytest.mark.parametrize("old, new", [("range_3_3", "range 3 4"), ("trim_2_5", "trim 2 32"), ("delay_41", "delay 64"),
                                      ("threshold_15_25", ""), ("delay_41", "delay 41\ndelay 40"),
                                      ("range_1_1", "range 1 1 1"), ("trim_0_3", "trim 0 x"), ("delay_41", "gain 3")])
def test_bad_settings_fail(tmp_path, old, new):
    text = settings_text(**{old: new})
    assert text != settings_text()
    (tmp_path / "s.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_settings(tmp_path / "s.txt")


def test_missing_settings_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="can't be read"):
        measure.read_settings(tmp_path / "none.txt")


# EYE AGAINST THE MODEL

BOUNDARIES = [-45, -30, -15, 0, 15, 30, 45]


def test_threshold_in_millivolts():
    assert measure.threshold_mv(14, BOUNDARIES) == 0          # 4 x code > 14 from code 4
    assert measure.threshold_mv(16, BOUNDARIES) == 15         # from code 5
    assert measure.threshold_mv(3, BOUNDARIES) == -45
    assert measure.threshold_mv(28, BOUNDARIES) == float("inf")
    with pytest.raises(measure.MeasureError):
        measure.threshold_mv(14, BOUNDARIES[::-1])
    with pytest.raises(measure.MeasureError):
        measure.threshold_mv(14, BOUNDARIES[:6])


def test_history_puts_the_newest_bit_highest():
    bits = [1, 0, 0, 0, 1]
    assert measure.history(bits, 4) == 1
    assert measure.history([0, 0, 0, 1, 1], 4) == 8
    with pytest.raises(measure.MeasureError):
        measure.history(bits, 3)


def test_dfe_eye_height_uses_each_bits_threshold():
    voltages = [60.0, 20.0, -40.0, 10.0]
    bits = [1, 1, 0, 0]
    # the zero at 10 mV lies below its 25 mV threshold, the one at 20 mV above its 5 mV threshold
    assert measure.dfe_eye_height(voltages, bits, [0, 5, 0, 25]) == pytest.approx(15 + 15)
    assert measure.dfe_eye_height(voltages, bits, [0, 0, 0, 0]) == pytest.approx(20 - 10)
    with pytest.raises(measure.MeasureError):
        measure.dfe_eye_height(voltages, [1, 1, 1, 1], [0, 0, 0, 0])
    with pytest.raises(measure.MeasureError):
        measure.dfe_eye_height(voltages, bits, [0, 0, 0])
    with pytest.raises(measure.MeasureError):
        measure.dfe_eye_height(voltages, bits, [0, float("inf"), 0, 0])


def test_eye_height_error_in_both_directions():
    bits = [1, 0, 1, 0]
    thresholds = [0, 0, 0, 0]
    transistor = [50.0, -50.0, 60.0, -70.0]     # 100 mV
    low = [40.0, -40.0, 50.0, -60.0]            # 80 mV
    high = [60.0, -60.0, 70.0, -80.0]           # 120 mV
    assert measure.eye_height_error_pct(transistor, low, bits, thresholds)[0] == pytest.approx(-20)
    assert measure.eye_height_error_pct(transistor, high, bits, thresholds)[0] == pytest.approx(20)
    assert measure.eye_height_error_pct(low, transistor, bits, thresholds)[0] == pytest.approx(25)
    with pytest.raises(measure.MeasureError, match="closed"):
        measure.eye_height_error_pct([-5.0, 5.0, 50.0, -50.0], transistor, bits, thresholds)


def test_bit_thresholds_follow_history_and_sublane():
    sent = [1, 1, 0, 0, 1, 0, 1]
    thresholds = [14] * 16
    thresholds[0b0011] = 18         # bit 4: newest first 0, 0, 1, 1
    thresholds[0b1001] = 10         # bit 5: 1, 0, 0, 1
    boundaries = {0: BOUNDARIES, 1: [b + 5 for b in BOUNDARIES]}
    result = measure.bit_thresholds_mv(sent, [4, 5, 6], [0, 1, 0], thresholds, boundaries)
    assert list(result) == [15, -10, 0]


# MODEL COMPARISON IN THE BENCH

def test_model_agreement_maps_bits_to_instants(tmp_path):
    sys.path.insert(0, str(CASES.parents[1]))
    import lane
    from model.frontend import FrontEnd
    from types import SimpleNamespace

    frontend = FrontEnd.synthetic(cursors_mv=(120, 30), range_zero_mv=(0, 0, 0, 0))
    frontend.save(tmp_path / "frontend.json")
    settings = {"threshold": [14] * 16, "trim": [16] * 4, "range": [1] * 4, "delay": 20}
    sent = measure.prbs15(0x1A7F, 400)
    eye = SimpleNamespace(lag=3)
    result = SimpleNamespace(first_sent=40, compared=128)
    instants = [(j * UI, (j + 1) % 4) for j in range(300)]
    differential = np.zeros(300)
    for k in range(4):
        chosen = np.array([sublane == k for _, sublane in instants])
        differential[chosen] = 1e-3 * frontend.sampled_mv(np.nonzero(chosen)[0] + eye.lag, delay=20, sublane=k)
    model = {"frontend": tmp_path / "frontend.json"}

    error, transistor, own = lane.model_agreement(model, settings, sent, result, eye, instants, differential)
    assert error == pytest.approx(0, abs=1e-9) and transistor == pytest.approx(own)
    error, transistor, own = lane.model_agreement(model, settings, sent, result, eye, instants, 1.25 * differential)
    assert error == pytest.approx(-20)
    assert transistor == pytest.approx(1.25 * own)
    with pytest.raises(lane.LaneError, match="outside the sampling instants"):
        lane.model_agreement(model, settings, sent, SimpleNamespace(first_sent=2, compared=128), eye, instants,
                             differential)


# SAMPLING INSTANTS

def sublane_waves(holds_ps=150.0, missing=None):
    sys.path.insert(0, str(CASES.parents[1]))
    import lane
    time = np.arange(0, 30e-9, 1e-12)
    analog = {"time": time}
    for k in range(4):
        rises = 9e-9 + k * UI + 4 * UI * np.arange(8)
        en = np.zeros_like(time)
        track = np.full_like(time, 1.8)
        for n, rise in enumerate(rises):
            en[(time >= rise) & (time < rise + 3 * UI)] = 1.8
            if (k, n) != missing:
                track[(time >= rise + holds_ps * 1e-12 * (1 + k / 10)) & (time < rise + 3 * UI)] = 0.0
        analog[f"v(xrx.xsub{k}.en)"] = en
        analog[f"v({lane.HOLD_NODE.format(k)})"] = track
    return lane, analog


def test_sampling_instants_are_the_holds_after_en():
    lane, analog = sublane_waves()
    instants = lane.sampling_instants(analog, 1.8)
    assert len(instants) == 32
    assert [k for _, k in instants[:8]] == [0, 1, 2, 3, 0, 1, 2, 3]
    first = {k: t for t, k in reversed(instants)}
    for k in range(4):
        assert first[k] == pytest.approx(9e-9 + k * UI + 150e-12 * (1 + k / 10), abs=1.5e-12)


def test_an_en_edge_without_a_hold_fails():
    lane, analog = sublane_waves(missing=(2, 3))
    with pytest.raises(lane.LaneError, match="sub-lane 2"):
        lane.sampling_instants(analog, 1.8)
