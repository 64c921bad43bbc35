import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import eye  # noqa: E402
from frontend import FrontEnd  # noqa: E402

Q12 = 7.034484
CENTRE = np.full(64, 0.5)


def front(**settings):
    settings.setdefault("delay_ui", CENTRE)
    settings.setdefault("zero_mv", -45.0)
    return FrontEnd.synthetic(**settings)


def ideal_thresholds(tap_mv):
    """Quarter codes whose boundary (15 mV apart, sign boundary at 0) is nearest the first-tap level."""
    codes = []
    for history in range(16):
        level = tap_mv * (2 * eye.history_bits(history)[0] - 1)
        codes.append(4 * int(np.clip(np.round(level / 15) + 3, 0, 6)) + 2)
    return np.array(codes)


# DISTRIBUTIONS

def test_q_factor():
    assert eye.q_factor(1e-12) == pytest.approx(Q12, abs=1e-4)


def test_two_level_sum():
    start, probability = eye.two_level_sum([1.0, 2.0])
    values = start + np.arange(probability.size) * eye.BIN_MV
    support = values[probability > 0]
    assert np.allclose(support, [-3, -1, 1, 3])
    assert np.allclose(probability[probability > 0], 0.25)


def test_tails_of_pure_noise():
    tails = eye.Tails([], 2.0)
    assert tails.lower(-2.0 * Q12) == pytest.approx(1e-12, rel=0.05)
    assert tails.upper(2.0 * Q12) == pytest.approx(1e-12, rel=0.05)
    assert tails.lower(0.0) == pytest.approx(0.5, abs=0.01)


def test_histories():
    assert eye.history_bits(0b1000) == [1, 0, 0, 0]
    bits = np.array([1, 0, 0, 0, 1, 1])
    assert eye.histories_of(bits, [4, 5]).tolist() == [0b0001, 0b1000]
    with pytest.raises(eye.EyeError):
        eye.histories_of(bits, [3])


def test_threshold_in_mv():
    boundaries = np.arange(7) * 15.0 - 45
    codes = np.array([0, 3, 4, 14, 15, 16, 27, 28, 31, 2, 6, 10, 18, 22, 26, 24])
    expected = [-45, -45, -30, 0, 0, 15, 45, np.inf, np.inf, -45, -30, -15, 15, 30, 45, 45]
    assert np.array_equal(eye.threshold_mv(codes, boundaries), expected)
    with pytest.raises(eye.EyeError):
        eye.threshold_mv(np.full(16, 32), boundaries)
    with pytest.raises(eye.EyeError):
        eye.threshold_mv(np.full(15, 14), boundaries)


# STATISTICAL EYE

def test_two_levels_with_gaussian_noise_give_the_analytic_height():
    model = front(cursors_mv=[100.0], noise_mv_rms=5.0)
    height, _, lowest, highest = eye.StatisticalEye(model, 0, np.zeros(16)).height(32)
    assert height == pytest.approx(2 * (100 - Q12 * 5), abs=0.2)
    assert np.allclose(lowest, 100 - Q12 * 5, atol=0.1)
    assert np.allclose(highest, -100 + Q12 * 5, atol=0.1)


def test_noise_at_another_error_rate():
    model = front(cursors_mv=[100.0], noise_mv_rms=5.0)
    height, *_ = eye.StatisticalEye(model, 0, np.zeros(16), ber=1e-6).height(32)
    assert height == pytest.approx(2 * (100 - 4.753424 * 5), abs=0.2)


def test_offset_threshold_costs_twice_its_offset():
    model = front(cursors_mv=[100.0], noise_mv_rms=5.0)
    height, *_ = eye.StatisticalEye(model, 0, np.full(16, 15.0)).height(32)
    assert height == pytest.approx(2 * (100 - Q12 * 5 - 15), abs=0.2)


def test_residual_cursor_and_crosstalk_close_the_eye_by_their_sum():
    model = front(cursors_mv=[100.0, 0, 0, 0, 0, 7.0], crosstalk_mv=[[10.0], [-6.0]])
    height, *_ = eye.StatisticalEye(model, 0, np.zeros(16)).height(32)
    assert height == pytest.approx(2 * (100 - 7 - 10 - 6), abs=0.2)


def test_dfe_taps_are_cancelled_by_their_thresholds():
    model = front(cursors_mv=[100.0, 30.0], noise_mv_rms=2.0)
    thresholds_mv = np.array([30.0 * (2 * eye.history_bits(h)[0] - 1) for h in range(16)])
    height, *_ = eye.StatisticalEye(model, 0, thresholds_mv).height(32)
    assert height == pytest.approx(2 * (100 - Q12 * 2), abs=0.2)
    flat, *_ = eye.StatisticalEye(model, 0, np.zeros(16)).height(32)
    assert flat == pytest.approx(2 * (100 - 30 - Q12 * 2), abs=0.2)


def test_swapped_sign_of_a_cursor_changes_the_height():
    thresholds = ideal_thresholds(30.0)
    results = {}
    for sign in (1, -1):
        model = front(cursors_mv=[100.0, sign * 30.0], noise_mv_rms=2.0)
        results[sign] = eye.statistical_eye(model, delay=0, thresholds=thresholds, ranges=[0] * 4,
                                            trims=[16] * 4)["height_mv"]
    assert results[1] == pytest.approx(2 * (100 - Q12 * 2), abs=0.3)
    assert results[-1] == pytest.approx(2 * (100 - 60 - Q12 * 2), abs=0.3)


def test_jitter_narrows_and_lowers_the_eye():
    delay = np.full(64, 0.5)
    quiet = eye.statistical_eye(front(cursors_mv=[100.0, 20.0], noise_mv_rms=1.0, delay_ui=delay), delay=0,
                                thresholds=ideal_thresholds(20.0), ranges=[0] * 4, trims=[16] * 4)
    shaky = eye.statistical_eye(front(cursors_mv=[100.0, 20.0], noise_mv_rms=1.0, delay_ui=delay,
                                      jitter_ui_rms=0.02), delay=0,
                                thresholds=ideal_thresholds(20.0), ranges=[0] * 4, trims=[16] * 4)
    assert shaky["jitter_ps_rms"] == pytest.approx(12.5)
    assert 0.1 < quiet["width_ui"] - shaky["width_ui"] < 2 * 2 * 7.0 * 0.02 + 0.05
    # 7 sigma of jitter moves the sample 0.14 UI off the peak, where the raised cosine has lost about 10 %
    assert quiet["height_mv"] - 40 < shaky["height_mv"] < quiet["height_mv"] - 10


def test_width_of_a_raised_cosine_pulse():
    # Without noise, a one of a raised-cosine bit stays above 0 mV from -0.5 to +0.5 UI around its peak only
    # while the neighbouring bit does not pull it under; the sign of the sum changes where both halves meet.
    model = front(cursors_mv=[100.0])
    result = eye.statistical_eye(model, delay=0, thresholds=np.full(16, 14), ranges=[0] * 4, trims=[16] * 4)
    assert 0.9 <= result["width_ui"] <= 1.0
    assert result["height_mv"] == pytest.approx(200, abs=0.2)


def test_offset_sublane_is_the_worst():
    model = front(cursors_mv=[100.0], noise_mv_rms=3.0, offset_mv=(0, 0, 12.0, 0))
    result = eye.statistical_eye(model, delay=0, thresholds=np.full(16, 14), ranges=[0] * 4, trims=[16] * 4)
    assert result["worst_sublane"] == 2
    assert result["height_mv"] == pytest.approx(2 * (100 - 12 - Q12 * 3), abs=0.3)


def test_bad_settings_fail():
    model = front(cursors_mv=[100.0])
    with pytest.raises(eye.EyeError):
        eye.statistical_eye(model, delay=64, thresholds=np.full(16, 14), ranges=[0] * 4, trims=[16] * 4)
    with pytest.raises(eye.EyeError):
        eye.statistical_eye(model, delay=0, thresholds=np.full(16, 14), ranges=[0] * 3, trims=[16] * 4)
    with pytest.raises(eye.EyeError):
        eye.StatisticalEye(model, 0, np.zeros(16), ber=0.0)


# SAMPLED EYE

def sampled(model, bits, delay=0):
    return model.sampled_mv(bits, delay=delay)


def test_sample_height_of_two_levels():
    model = front(cursors_mv=[100.0])
    bits = np.arange(10, 200)
    result = eye.sample_eye_height(sampled(model, bits), bits, model.transmitted(np.arange(300)), np.zeros(16))
    assert result["height_mv"] == pytest.approx(200)
    assert result["histories_seen"] == 16
    assert result["errors"] == 0


def test_sample_height_sees_the_tap_and_its_sign():
    bits = np.arange(10, 300)
    thresholds_mv = np.array([30.0 * (2 * eye.history_bits(h)[0] - 1) for h in range(16)])
    plus = front(cursors_mv=[100.0, 30.0])
    minus = front(cursors_mv=[100.0, -30.0])
    sent = plus.transmitted(np.arange(400))
    assert eye.sample_eye_height(sampled(plus, bits), bits, sent, thresholds_mv)["height_mv"] == pytest.approx(200)
    swapped = eye.sample_eye_height(sampled(minus, bits), bits, sent, thresholds_mv)
    assert swapped["height_mv"] == pytest.approx(2 * (100 - 60))


def test_sample_height_takes_the_worst_sublane_threshold():
    model = front(cursors_mv=[100.0])
    bits = np.arange(10, 200)
    thresholds = np.zeros((4, 16))
    thresholds[3] = 25.0
    sent = model.transmitted(np.arange(300))
    result = eye.sample_eye_height(sampled(model, bits), bits, sent, thresholds, sublanes=bits % 4)
    assert result["height_mv"] == pytest.approx(150)
    thresholds[3] = -25.0
    assert eye.sample_eye_height(sampled(model, bits), bits, sent, thresholds,
                                 sublanes=bits % 4)["height_mv"] == pytest.approx(150)


def test_sample_height_counts_errors():
    model = front(cursors_mv=[100.0])
    bits = np.arange(10, 200)
    result = eye.sample_eye_height(sampled(model, bits), bits, 1 - model.transmitted(np.arange(300)), np.zeros(16))
    assert result["height_mv"] < 0
    assert result["errors"] == bits.size


def test_sample_height_agrees_with_the_statistical_eye_without_noise():
    model = front(cursors_mv=[100.0, 20.0, -10.0, 5.0, 3.0])
    thresholds = ideal_thresholds(20.0)
    statistical = eye.statistical_eye(model, delay=0, thresholds=thresholds, ranges=[0] * 4, trims=[16] * 4)
    bits = np.arange(10, 3000)
    sent = model.transmitted(np.arange(3100))
    thresholds_mv = eye.threshold_mv(thresholds, model.boundaries_mv(0, range_=0, trim=16))
    samples = eye.sample_eye_height(sampled(model, bits), bits, sent, thresholds_mv)
    assert samples["height_mv"] == pytest.approx(statistical["height_mv"], abs=0.2)


@pytest.mark.parametrize("levels, index, thresholds, message", [
    ([1.0, 2.0], [10], np.zeros(16), "each compared bit"),
    ([1.0, np.nan], [10, 11], np.zeros(16), "not finite"),
    ([1.0, 2.0], [10, 11], np.zeros(8), "16 values"),
    ([1.0, 2.0], [10, 11], np.zeros((4, 16)), "sub-lane of each bit"),
    ([1.0, 2.0], [2, 11], np.zeros(16), "four bits before"),
])
def test_sample_height_refuses_bad_input(levels, index, thresholds, message):
    with pytest.raises(eye.EyeError, match=message):
        eye.sample_eye_height(levels, index, np.ones(50, dtype=int), thresholds)


def test_height_error():
    assert eye.height_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert eye.height_error_pct(110.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(eye.EyeError):
        eye.height_error_pct(90.0, 0.0)


# TRAINED EYE

def test_trained_eye_reads_the_training_result():
    model = front(cursors_mv=[100.0, 30.0], noise_mv_rms=2.0, jitter_ui_rms=0.004)
    trained = {"range": [0] * 4, "trim": [16] * 4, "delay": 0, "thresholds": ideal_thresholds(30.0).tolist(),
               "status": 4}
    result = eye.trained_eye(model, trained)
    assert result["height_mv"] == pytest.approx(2 * (100 - Q12 * 2), abs=1.0)
    assert any("estimate" in line and "2.00 mV rms" in line and "2.50 ps rms" in line for line in result["assumptions"])
    trained.pop("thresholds")
    with pytest.raises(eye.EyeError, match="thresholds"):
        eye.trained_eye(model, trained)


def test_per_sublane_delay_table():
    table = np.full((4, 64), 0.5)
    table[1, 0] = 1.0
    model = front(cursors_mv=[100.0], sublane_delay_ui=table)
    assert model.phase_ui(1, 0) == 1.0
    result = eye.statistical_eye(model, delay=0, thresholds=np.full(16, 14), ranges=[0] * 4, trims=[16] * 4)
    assert result["worst_sublane"] == 1
    assert result["height_mv"] < 5


def test_ideal_thresholds_follow_the_first_tap():
    model = front(cursors_mv=[100.0, 30.0, 0.0, 0.0, -8.0])
    middle, codes = eye.ideal_thresholds(model, delay=0, range_=0, trim=16)
    expected = [30 * (2 * eye.history_bits(h)[0] - 1) - 8 * (2 * eye.history_bits(h)[3] - 1) for h in range(16)]
    assert np.allclose(middle, expected)
    # boundaries at -45 ... 45 mV in 15 mV steps, so 38 mV is nearest the top one
    assert codes[0b1000] == 4 * 6 + 2
    assert codes[0b1001] == 4 * 4 + 2
    assert codes[0b0001] == 4 * 0 + 2
    assert np.array_equal(codes, 4 * np.clip(np.round((middle + 45) / 15), 0, 6) + 2)


def test_trained_eye_reports_cursors_and_crosstalk():
    model = front(cursors_mv=[100.0, 30.0, 0, 0, 0, -4.0, 2.0], crosstalk_mv=[[5.0, -3.0], [-6.0]])
    trained = {"range": [0] * 4, "trim": [16] * 4, "delay": 0, "thresholds": ideal_thresholds(30.0).tolist()}
    result = eye.trained_eye(model, trained)
    assert result["main_cursor_mv"] == pytest.approx(100.0)
    assert result["residual_isi_mv"] == pytest.approx(6.0)
    assert result["crosstalk_mv"] == pytest.approx(14.0)


def test_model_against_its_own_samples_agrees_exactly():
    model = front(cursors_mv=[100.0, 30.0], offset_mv=(0, 4.0, 0, -3.0))
    trained = {"range": [0] * 4, "trim": [16, 15, 16, 17], "delay": 0, "thresholds": ideal_thresholds(30.0).tolist()}
    bits = np.arange(20, 148)
    levels = model.sampled_mv(bits, delay=0)
    result = eye.model_against_samples(model, trained, levels, bits, bits % 4)
    assert result["error_pct"] == pytest.approx(0.0)
    assert result["transistor"]["histories_seen"] == 16


def test_model_against_lower_samples_reports_the_error():
    model = front(cursors_mv=[100.0])
    trained = {"range": [0] * 4, "trim": [16] * 4, "delay": 0, "thresholds": [14] * 16}
    bits = np.arange(20, 148)
    levels = 0.8 * model.sampled_mv(bits, delay=0)
    result = eye.model_against_samples(model, trained, levels, bits, bits % 4)
    assert result["model_height_mv"] == pytest.approx(200.0)
    assert result["transistor_height_mv"] == pytest.approx(160.0)
    assert result["error_pct"] == pytest.approx(25.0)


def test_delay_past_one_ui_gives_the_same_eye():
    near = np.full(64, 0.5)
    far = np.full(64, 2.5)
    settings = dict(delay=0, thresholds=ideal_thresholds(20.0), ranges=[0] * 4, trims=[16] * 4)
    first = eye.statistical_eye(front(cursors_mv=[100.0, 20.0], noise_mv_rms=1.0, delay_ui=near), **settings)
    second = eye.statistical_eye(front(cursors_mv=[100.0, 20.0], noise_mv_rms=1.0, delay_ui=far), **settings)
    assert second["height_mv"] == pytest.approx(first["height_mv"])
    assert second["width_ui"] == pytest.approx(first["width_ui"])


def test_samples_past_one_ui_are_predicted_for_the_sent_bit():
    model = front(cursors_mv=[100.0], delay_ui=np.full(64, 1.5))
    trained = {"range": [0] * 4, "trim": [16] * 4, "delay": 0, "thresholds": [14] * 16}
    bits = np.arange(20, 148)
    levels = 100.0 * (2 * model.transmitted(bits) - 1)
    result = eye.model_against_samples(model, trained, levels, bits, bits % 4)
    assert result["error_pct"] == pytest.approx(0.0)
