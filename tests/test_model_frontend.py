import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import frontend  # noqa: E402
from frontend import FrontEnd, FrontEndError  # noqa: E402

BITS = np.arange(200, 1200)
PEAK_DELAY = np.full(64, 0.5)


def symbols(bits):
    return 2 * bits - 1


def single(**overrides):
    settings = dict(cursors_mv=[100.0], delay_ui=PEAK_DELAY)
    settings.update(overrides)
    return FrontEnd.synthetic(**settings)


# SEQUENCES

def test_sequences_match_the_lane_bench():
    import lane_measure
    for seed in (frontend.SEEDS["victim"], *frontend.SEEDS["neighbours"]):
        assert np.array_equal(frontend.prbs15(seed, 500), lane_measure.prbs15(seed, 500))
    model = single(crosstalk_mv=[[1.0], [1.0]])
    assert np.array_equal(model.transmitted(np.arange(300)), lane_measure.prbs15(0x1A7F, 300))
    assert np.array_equal(model.neighbour_bits(0, np.arange(300)), lane_measure.prbs15(0x2D41, 300))


def test_sequence_is_periodic():
    model = single()
    assert np.array_equal(model.transmitted(BITS), model.transmitted(BITS + frontend.PRBS_PERIOD))


def test_zero_seed_fails():
    with pytest.raises(FrontEndError, match="nonzero"):
        frontend.prbs15(0, 10)


# SAMPLED VOLTAGE

def test_single_cursor_gives_two_levels():
    model = single()
    assert np.allclose(model.sampled_mv(BITS, delay=5), 100 * symbols(model.transmitted(BITS)))


def test_post_cursor_and_its_sign():
    for sign in (1, -1):
        model = single(cursors_mv=[100.0, sign * 30.0])
        expected = 100 * symbols(model.transmitted(BITS)) + sign * 30 * symbols(model.transmitted(BITS - 1))
        assert np.allclose(model.sampled_mv(BITS, delay=0), expected)


def test_pre_cursor():
    model = single(cursors_mv=[-20.0, 100.0], main_cursor=1)
    expected = 100 * symbols(model.transmitted(BITS)) - 20 * symbols(model.transmitted(BITS + 1))
    assert np.allclose(model.sampled_mv(BITS, delay=0), expected)


def test_delay_past_one_ui_samples_a_later_bit():
    delay = np.full(64, 0.5)
    delay[7] = 1.5
    delay[8] = 2.5
    model = single(delay_ui=delay)
    assert np.allclose(model.sampled_mv(BITS, delay=7), 100 * symbols(model.transmitted(BITS + 1)))
    assert np.allclose(model.sampled_mv(BITS, delay=8), 100 * symbols(model.transmitted(BITS + 2)))


def test_sampling_at_the_edge_halves_the_main_cursor():
    delay = np.full(64, 0.5)
    delay[3] = 1.0
    model = single(delay_ui=delay)
    expected = 50 * symbols(model.transmitted(BITS)) + 50 * symbols(model.transmitted(BITS + 1))
    assert np.allclose(model.sampled_mv(BITS, delay=3), expected)


def test_crosstalk_of_each_neighbour():
    model = single(crosstalk_mv=[[20.0], [0.0, -10.0]])
    expected = (100 * symbols(model.transmitted(BITS)) + 20 * symbols(model.neighbour_bits(0, BITS))
                - 10 * symbols(model.neighbour_bits(1, BITS - 1)))
    assert np.allclose(model.sampled_mv(BITS, delay=0), expected)


def test_sublane_phase_error():
    model = single(sublane_phase_ui=(0, 0, 0.5, 0))
    on_two = model.sampled_mv(BITS, delay=0, sublane=2)
    expected = 50 * symbols(model.transmitted(BITS)) + 50 * symbols(model.transmitted(BITS + 1))
    assert np.allclose(on_two, expected)
    assert np.allclose(model.sampled_mv(BITS, delay=0, sublane=1), 100 * symbols(model.transmitted(BITS)))


# BOUNDARIES AND CODES

def test_boundaries_follow_range_trim_and_offset():
    model = single(offset_mv=(0, 0, 5.0, 0))
    assert np.allclose(model.boundaries_mv(0, range_=1, trim=16), 15 + 15 * (np.arange(7) - 3))
    assert np.allclose(model.boundaries_mv(0, range_=1, trim=20), 3 + 15 * (np.arange(7) - 3))
    assert np.allclose(model.boundaries_mv(0, range_=3, trim=16), -45 + 15 * (np.arange(7) - 3))
    assert np.allclose(model.boundaries_mv(2, range_=1, trim=16), 10 + 15 * (np.arange(7) - 3))


def test_unequal_level_shifts():
    model = single(lvl_up_mv=227.0, lvl_dn_mv=-136.0)
    plain = model.boundaries_mv(0, range_=2, trim=16)
    assert np.allclose(model.boundaries_mv(0, range_=2, trim=16, lvl_up=True), plain + 227)
    assert np.allclose(model.boundaries_mv(0, range_=2, trim=16, lvl_dn=True), plain - 136)


def test_codes_of_known_levels():
    model = single(zero_mv=-45.0)
    bits = model.transmitted(BITS)
    codes = model.codes(0, BITS, delay=0, cal=False, lvl_up=False, lvl_dn=False, range_=0, trim=16)
    assert np.array_equal(codes, np.where(bits == 1, 7, 0))
    up = model.codes(0, BITS, delay=0, cal=False, lvl_up=True, lvl_dn=False, range_=0, trim=16)
    assert np.array_equal(up, np.where(bits == 1, 2, 0))
    down = model.codes(0, BITS, delay=0, cal=False, lvl_up=False, lvl_dn=True, range_=0, trim=16)
    assert np.array_equal(down, np.where(bits == 1, 7, 5))


def test_cal_ties_the_input_to_vref():
    model = single(zero_mv=-37.5, offset_mv=(0, 10.0, -20.0, 0))
    assert np.all(model.codes(0, BITS, delay=0, cal=True, range_=0, trim=16) == 3)
    assert np.all(model.codes(1, BITS, delay=0, cal=True, range_=0, trim=16) == 4)
    assert np.all(model.codes(2, BITS, delay=0, cal=True, range_=0, trim=16) == 2)


def calibrated_trim(model, sublane, words=8):
    """Range and trim that the logic's search leaves in cal: a bisection from the top trim bit on the vote
    of 32 codes, keeping the range whose trim lies nearest 16 and off both ends."""
    kept = None
    for range_ in range(4):
        trim, last_one = 0, False
        for bit in range(4, -1, -1):
            trim |= 1 << bit
            codes = model.codes(sublane, np.arange(4 * words), delay=0, cal=True, range_=range_, trim=trim)
            last_one = np.sum(codes >= 4) >= 2 * words
            if last_one:
                trim &= ~(1 << bit)
        at_end = (trim == 0 and last_one) or (trim == 31 and not last_one)
        if not at_end and (kept is None or abs(trim - 16) < abs(kept[1] - 16)):
            kept = (range_, trim)
    return kept


def test_cal_level_moves_the_calibrated_trim():
    # sign boundary of range 1 at +8 mV at trim 16, 2.5 mV lower for each code above
    settings = dict(zero_mv=-7.0, trim_step_mv=2.5)
    assert calibrated_trim(single(**settings), 0) == (1, 19)
    raised = single(cal_mv=5.0, **settings)
    assert calibrated_trim(raised, 0) == (1, 17)
    assert raised.boundaries_mv(0, range_=1, trim=17)[3] == pytest.approx(5.5)
    lowered = single(cal_mv=-5.0, **settings)
    assert calibrated_trim(lowered, 0) == (1, 21)
    # a level on another range or trim leaves this search alone
    table = np.zeros((4, 32))
    table[2, :] = 5.0
    table[1, 25:] = 5.0
    assert calibrated_trim(single(cal_mv=table, **settings), 0) == (1, 19)


def test_cal_level_is_held_whatever_the_data():
    # sign boundary of range 3 at +5 mV, of range 2 at +35 mV, 15 mV a code
    plain = single(zero_mv=50.0)
    raised = single(zero_mv=50.0, cal_mv=(0.0, 0.0, 0.0, 9.0))
    assert np.all(plain.codes(0, BITS, delay=0, cal=True, range_=3, trim=16) == 3)
    assert np.all(raised.codes(0, BITS, delay=0, cal=True, range_=3, trim=16) == 4)
    assert np.all(raised.codes(0, BITS, delay=0, cal=True, range_=2, trim=16) == 1)
    assert set(raised.codes(0, BITS, delay=0, range_=3, trim=16).tolist()) == {0, 7}


@pytest.mark.parametrize("level", [np.nan, np.inf, (0.0, 1.0, np.nan, 0.0), (0.0, 1.0), np.zeros((4, 31))])
def test_non_finite_or_misshapen_cal_level_fails(level):
    with pytest.raises(FrontEndError, match="cal"):
        single(cal_mv=level)


def test_noise_is_gaussian_and_seeded():
    model = single(zero_mv=-52.5, noise_mv_rms=15.0, seed=7)
    bits = np.arange(40000)
    codes = model.codes(0, bits, delay=0, cal=True, range_=0, trim=16)
    # the boundaries around 0 V are at -7.5 and +7.5 mV, so the input sits in the middle of code 4
    assert np.mean(codes >= 5) == pytest.approx(1 - 0.5 * (1 + math.erf(0.5 / math.sqrt(2))), abs=0.01)
    again = single(zero_mv=-52.5, noise_mv_rms=15.0, seed=7).codes(0, bits, delay=0, cal=True, range_=0, trim=16)
    other = single(zero_mv=-52.5, noise_mv_rms=15.0, seed=8).codes(0, bits, delay=0, cal=True, range_=0, trim=16)
    assert np.array_equal(codes, again)
    assert not np.array_equal(codes, other)


def test_jitter_moves_codes_near_the_edge():
    delay = np.full(64, 1.0)
    quiet = single(delay_ui=delay, zero_mv=-45.0)
    jittery = single(delay_ui=delay, zero_mv=-45.0, jitter_ui_rms=0.05)
    settings = dict(delay=0, range_=0, trim=16)
    assert not np.array_equal(quiet.codes(0, BITS, **settings), jittery.codes(0, BITS, **settings))


def test_settings_out_of_range_fail():
    model = single()
    for bad in (dict(trim=32), dict(range_=4), dict(delay=64), dict(trim=-1), dict(range_=1.5)):
        settings = dict(delay=0, range_=0, trim=16)
        settings.update(bad)
        with pytest.raises(FrontEndError):
            model.codes(0, BITS, **settings)
    with pytest.raises(FrontEndError):
        model.boundaries_mv(4, range_=0, trim=16)


# FILES

def test_save_and_load(tmp_path):
    model = single(cursors_mv=[100.0, 25.0, -8.0], crosstalk_mv=[[12.0, -6.0], [10.0]], offset_mv=(1, -2, 3, -4),
                   noise_mv_rms=3.0, jitter_ui_rms=0.01, lvl_up_mv=200.0, lvl_dn_mv=-140.0, seed=5)
    model.save(tmp_path / "frontend.json")
    again = FrontEnd.load(tmp_path / "frontend.json")
    assert np.allclose(again.sampled_mv(BITS, delay=9), model.sampled_mv(BITS, delay=9))
    settings = dict(delay=9, lvl_up=True, range_=2, trim=11)
    assert np.array_equal(again.codes(3, BITS, **settings), model.codes(3, BITS, **settings))


def test_load_refuses_other_files(tmp_path):
    (tmp_path / "bad.json").write_text('{"format": "something else"}')
    with pytest.raises(FrontEndError, match="not a saved front end"):
        FrontEnd.load(tmp_path / "bad.json")
    (tmp_path / "garbled.json").write_text('{"format": ')
    with pytest.raises(FrontEndError, match="not JSON"):
        FrontEnd.load(tmp_path / "garbled.json")
    with pytest.raises(FrontEndError, match="can't be read"):
        FrontEnd.load(tmp_path / "missing.json")


# BLOCK DATA

def block_data():
    trims = [0, 16, 31]
    ranges = []
    for r, centre in enumerate((40.0, 12.0, -14.0, -41.0)):
        lsb = 17.0 - r
        ranges.append({"range": r, "trims": trims,
                       "boundaries_mv": [[centre - 2.9 * (t - 16) + lsb * (k - 3) for k in range(7)] for t in trims],
                       "cal_trims": [16], "cal_mv": [1.5 - r]})
    return {"format": frontend.BLOCK_FORMAT, "corner": "tt_27C_1v80", "source": "schematic",
            "conversion": {"ranges": ranges, "trim_step_mv": [2.9] * 4, "trim_range_mv": [[-45.0, 46.4]] * 4},
            "level_shift": {"up_mv": [227.0] * 7, "down_mv": [-136.0] * 7},
            "time_amp_gain": 4.5, "noise_mv_rms": 1.4, "jitter_ps_rms": 2.5,
            "delay_ui": [0.1 + 0.03 * k for k in range(64)]}


def responses():
    tau = -2 + np.arange(12 * 16) / 16
    victim = 120 * frontend.raised_cosine(tau - 0.5) + 25 * frontend.raised_cosine(tau - 1.5)
    neighbour = 15 * frontend.raised_cosine(tau - 0.5)
    return {"format": frontend.RESPONSE_FORMAT, "phases_per_ui": 16, "start_ui": -2.0,
            "victim_mv": victim.tolist(), "neighbours_mv": [neighbour.tolist(), (-neighbour).tolist()],
            "dc_mv": 0.0, "source": "test"}


def test_from_measurements():
    model = FrontEnd.from_measurements(block_data(), responses())
    assert np.allclose(model.boundaries_mv(0, range_=1, trim=16), 12 + 16 * (np.arange(7) - 3))
    assert np.allclose(model.boundaries_mv(0, range_=1, trim=24), 12 - 2.9 * 8 + 16 * (np.arange(7) - 3))
    assert np.allclose(model.boundaries_mv(0, range_=0, trim=0, lvl_up=True), 40 + 46.4 + 17 * (np.arange(7) - 3) + 227)
    assert model.jitter_ui_rms == pytest.approx(2.5 / 625)
    # delay code 13 samples 0.49 UI after the transition, near the peak at 0.5
    bits = model.transmitted(BITS)
    expected = (120 * symbols(bits) + 25 * symbols(model.transmitted(BITS - 1))
                + 15 * symbols(model.neighbour_bits(0, BITS)) - 15 * symbols(model.neighbour_bits(1, BITS)))
    assert np.allclose(model.sampled_mv(BITS, delay=13), expected, atol=4.0)
    assert any("1.40 mV rms" in line for line in model.assumptions())


def test_cal_levels_from_block_data_follow_range_and_trim():
    data = block_data()
    data["conversion"]["ranges"][1].update(cal_trims=[16, 24], cal_mv=[2.0, 4.0])
    model = FrontEnd.from_measurements(data, responses())
    assert np.allclose(model.cal_mv[:, 16], [1.5, 2.0, -0.5, -1.5])
    assert np.allclose(model.cal_mv[1, [0, 16, 20, 24, 31]], [2.0, 2.0, 3.0, 4.0, 4.0])
    assert np.allclose(model.cal_mv[3], -1.5)
    # range 1 at trim 20: sign boundary 12 - 2.9 * 4 = 0.4 mV, below the 3 mV that cal holds there
    model.noise_mv_rms = 0.0
    assert np.all(model.codes(0, BITS, delay=0, cal=True, range_=1, trim=20) == 4)
    assert np.all(model.codes(0, BITS, delay=0, cal=True, range_=1, trim=16) == 3)
    assert any("cal-mode input, ranges 0 to 3: +1.50 +2.00 -0.50 -1.50 mV at trim 16" in line
               for line in model.assumptions())


def test_front_end_without_cal_level_fails_to_load(tmp_path):
    import json
    single().save(tmp_path / "frontend.json")
    fields = json.loads((tmp_path / "frontend.json").read_text())
    fields.pop("cal_mv")
    (tmp_path / "old.json").write_text(json.dumps(fields))
    with pytest.raises(FrontEndError, match="cal_mv"):
        FrontEnd.load(tmp_path / "old.json")


def test_noise_terms_are_carried_and_printed():
    data = block_data()
    data["noise_terms_mv_rms"] = {"hold": 0.28, "ramp": 1.2, "ta": 0.6, "arbiter": 0.32}
    data["noise_mv_rms"] = float(np.sqrt(0.28 ** 2 + 1.2 ** 2 + 0.6 ** 2 + 0.32 ** 2))
    model = FrontEnd.from_measurements(data, responses())
    assert model.noise_mv_rms == pytest.approx(1.4074, abs=1e-4)
    assert model.info["noise_terms_mv_rms"]["ramp"] == 1.2
    assert any("(hold 0.28, ramp 1.20, ta 0.60, arbiter 0.32 mV)" in line for line in model.assumptions())


def test_from_measurement_files(tmp_path):
    import json
    (tmp_path / "blocks.json").write_text(json.dumps(block_data()))
    (tmp_path / "responses.json").write_text(json.dumps(responses()))
    model = FrontEnd.from_measurements(tmp_path / "blocks.json", tmp_path / "responses.json")
    model.save(tmp_path / "frontend.json")
    assert FrontEnd.load(tmp_path / "frontend.json").info["corner"] == "tt_27C_1v80"


def spoiled(edit):
    data = copy.deepcopy(block_data())
    edit(data)
    return data


@pytest.mark.parametrize("edit, message", [
    (lambda d: d.pop("noise_mv_rms"), "no noise_mv_rms"),
    (lambda d: d["conversion"].pop("ranges"), "no conversion.ranges"),
    (lambda d: d["conversion"]["ranges"].pop(), "ranges 0 to 3"),
    (lambda d: d["conversion"]["ranges"][2]["boundaries_mv"][1].reverse(), "rise with the code"),
    (lambda d: d["conversion"]["ranges"][1]["boundaries_mv"][0].pop(), "boundaries of range 1"),
    (lambda d: d["conversion"]["ranges"][3].update(trims=[0, 8, 31]), "same trim codes"),
    (lambda d: d["delay_ui"].pop(), "delay_ui"),
    (lambda d: d.update(jitter_ps_rms="fast"), "not numeric"),
    (lambda d: d.update(time_amp_gain=float("nan")), "not finite"),
    (lambda d: d["level_shift"].update(up_mv=[-5.0] * 7), "lvl_up must move"),
    (lambda d: d.update(format="other"), "format"),
    (lambda d: d.update(noise_terms_mv_rms={"hold": 0.3, "ramp": 1.2}), "sum in power"),
    (lambda d: d.update(noise_terms_mv_rms={"hold": 0.3, "ramp": "loud"}), "not numeric"),
    (lambda d: d.update(noise_terms_mv_rms={"hold": -0.3, "ramp": 1.367}), "can't be negative"),
    (lambda d: d.update(noise_terms_mv_rms=[0.3, 1.367]), "map each part"),
    (lambda d: d["conversion"]["ranges"][2].pop("cal_mv"), r"no conversion.ranges\[2\].cal_mv"),
    (lambda d: d["conversion"]["ranges"][0].pop("cal_trims"), r"no conversion.ranges\[0\].cal_trims"),
    (lambda d: d["conversion"]["ranges"][1].update(cal_mv=[float("nan")]), "cal_mv of range 1 holds a value that"),
    (lambda d: d["conversion"]["ranges"][1].update(cal_mv=[None]), "cal_mv of range 1"),
    (lambda d: d["conversion"]["ranges"][3].update(cal_mv=[1.0, 2.0]), "cal_mv of range 3 has shape"),
    (lambda d: d["conversion"]["ranges"][3].update(cal_trims=[16, 8], cal_mv=[1.0, 2.0]), "must rise"),
    (lambda d: d["conversion"]["ranges"][3].update(cal_trims=[40], cal_mv=[1.0]), "must rise"),
])
def test_missing_or_garbled_block_data_fails(edit, message):
    with pytest.raises(FrontEndError, match=message):
        FrontEnd.from_measurements(spoiled(edit), responses())


def test_missing_neighbour_response_fails():
    channel = responses()
    channel["neighbours_mv"].pop()
    with pytest.raises(FrontEndError, match="both neighbours"):
        FrontEnd.from_measurements(block_data(), channel)


def test_sublane_delay_table_from_block_data():
    data = block_data()
    table = np.tile(0.1 + 0.03 * np.arange(64), (4, 1))
    table[3] += 0.25
    data["sublane_delay_ui"] = table.tolist()
    model = FrontEnd.from_measurements(data, responses())
    assert model.phase_ui(3, 10) == pytest.approx(0.65)
    assert model.phase_ui(0, 10) == pytest.approx(0.4)
    data["sublane_delay_ui"] = table[:3].tolist()
    with pytest.raises(FrontEndError, match="sublane_delay_ui"):
        FrontEnd.from_measurements(data, responses())


def test_decided_phase_lies_within_half_a_ui_of_the_peak():
    model = single()
    assert model.decided_phase_ui(2.76) == pytest.approx(0.76)
    assert model.decided_phase_ui(1.02) == pytest.approx(0.02)
    assert model.decided_phase_ui(-0.3) == pytest.approx(0.7)
    bits = np.arange(100, 200)
    assert np.allclose(model.level_mv(bits, 0.5), model.level_mv(bits - 2, 2.5))
