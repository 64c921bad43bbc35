import re
import shutil
import subprocess
from pathlib import Path

import pytest

from deck_blocks import SearchError, block

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "vtc.sp"

# Inputs (mV) of the bench's cases 6 to 22, in case order
CURVE_CASES_MV = {6: 0, 7: -200, 8: -150, 9: -120, 10: -100, 11: -60, 12: -45, 13: -30, 14: -15, 15: 15, 16: 30,
                  17: 45, 18: 60, 19: 100, 20: 120, 21: 150, 22: 200}


def linear(mv):
    return 30 + 0.4 * mv


def bent(mv):
    return 30 + 0.4 * mv + 0.0008 * mv * mv


def bent_inverse(lead):
    # the rising root of 0.0008 v^2 + 0.4 v + 30 - lead = 0
    return (-0.4 + (0.16 - 4 * 0.0008 * (30 - lead)) ** 0.5) / (2 * 0.0008)


def case_leads(curve, trim_low_mv, trim_high_mv, up_mv, down_mv):
    """Leads of cases 0 to 29 for a converter whose lead follows curve, with the trim ends and the
    level shifts given as input shifts (lvl_up moves the reference, lvl_dn the input)."""
    leads = [0.0] * 30
    for case, mv in CURVE_CASES_MV.items():
        leads[case] = curve(mv)
    leads[23] = curve(0.4)
    leads[24] = curve(-up_mv)
    leads[25] = curve(120 - up_mv)
    leads[26] = curve(down_mv)
    leads[27] = curve(-120 + down_mv)
    leads[28] = curve(trim_low_mv)
    leads[29] = curve(trim_high_mv)
    return leads


def vector(name, values):
    return f"compose {name} values " + " ".join(f"({value:.6f})" for value in values)


def run(tmp_path, range_leads, leads, range_edges=None, history_leads=None, history_edges=None):
    text = DECK.read_text()
    ranges = block(text, "* RANGES", "* AT THE RANGE KEPT")
    kept = block(text, "* AT THE RANGE KEPT", "* PASS 2")
    shifts = block(text, "* INVERSE OF THE LEAD CURVE", "* TIMING")
    if history_leads is None:
        history_leads = [range_leads[8 * (index // 2)] for index in range(8)]
    deck = "\n".join([
        "figures of the VTC bench on known leads",
        "vdummy a 0 0",
        "rdummy a 0 1",
        ".control",
        "op",
        vector("range_lead", range_leads),
        vector("case_lead", leads),
        vector("range_edges", range_edges if range_edges is not None else [1] * len(range_leads)),
        vector("history_lead", history_leads),
        vector("history_edges", history_edges if history_edges is not None else [1] * 8),
        "let history_read = vector(4)*0",
        "let history_shift = vector(4)*0",
        vector("range_stop", [0] * len(range_leads)),
        "let t_clk_ps = 0",
        vector("ordered", [7, 8, 9, 10, 11, 12, 13, 14, 6, 15, 16, 17, 18, 19, 20, 21, 22]),
        "let lead_0 = case_lead[6]",
        "let gain = 0.4",
        ranges,
        kept,
        shifts,
        ".endc",
        ".end",
    ])
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SearchError("ngspice is not installed")
    path = tmp_path / "figures.sp"
    path.write_text(deck)
    result = subprocess.run([ngspice, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"error|no such|invalid", output, re.IGNORECASE):
        raise SearchError(f"the figures did not run:\n{output[-3000:]}")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def range_leads(zero_leads, per_code=0.8):
    """Pass-1 leads of every range: zero input at trim 16, trim 0, trim 31, -30 and +30 mV, -60 mV,
    and -200 and +200 mV."""
    leads = []
    for zero in zero_leads:
        leads += [zero, zero - 16 * per_code, zero + 15 * per_code, zero - 12, zero + 12, zero - 24, zero - 70,
                  zero + 90]
    return leads


def test_linear_curve_gives_the_trim_and_the_shifts(tmp_path):
    figures = run(tmp_path, range_leads([44, 30, 21, 16]), case_leads(linear, -46.5, 44.2, 130, 125))
    assert figures["trim_lo_mv"] == pytest.approx(-46.5, abs=0.01)
    assert figures["trim_hi_mv"] == pytest.approx(44.2, abs=0.01)
    assert figures["trim_step_mv"] == pytest.approx(90.7 / 31, abs=0.001)
    assert figures["shift_up_reach_mv"] == pytest.approx(130, abs=0.01)
    assert figures["shift_dn_reach_mv"] == pytest.approx(-125, abs=0.01)


def test_bent_curve_is_read_through_its_inverse(tmp_path):
    figures = run(tmp_path, range_leads([44, 30, 21, 16]), case_leads(bent, -47.0, 43.0, 110, 140))
    # piecewise-linear between inputs 15 mV apart, so within a few tenths of a mV
    assert figures["trim_lo_mv"] == pytest.approx(-47.0, abs=0.3)
    assert figures["trim_hi_mv"] == pytest.approx(43.0, abs=0.3)
    assert figures["shift_up_reach_mv"] == pytest.approx(110, abs=1.5)
    assert figures["shift_dn_reach_mv"] == pytest.approx(-140, abs=1.5)
    # a single gain figure would have read the upper trim end about 9 % high
    assert (bent(43.0) - bent(0)) / 0.4 > 1.05 * 43.0
    assert bent_inverse(bent(43.0)) == pytest.approx(43.0)


def test_range_nearest_trim_16_in_both_orders(tmp_path):
    figures = run(tmp_path, range_leads([44, 30, 21, 16]), case_leads(linear, -46.5, 44.2, 130, 125))
    assert (figures["range_kept"], figures["range_found"], figures["range_monotonic"]) == (1, 1, 1)
    figures = run(tmp_path, range_leads([16, 21, 30, 44]), case_leads(linear, -46.5, 44.2, 130, 125))
    # trim 31 at range 1 sits past the end, so range 2 is kept, and the leads rise with the range
    assert (figures["range_kept"], figures["range_found"], figures["range_monotonic"]) == (2, 1, 0)


def test_every_range_at_an_end_is_no_range(tmp_path):
    figures = run(tmp_path, range_leads([90, 85, 80, 75]), case_leads(linear, -46.5, 44.2, 130, 125))
    assert (figures["range_kept"], figures["range_found"]) == (0, 0)


def test_a_lead_outside_the_curve_prints_no_figure(tmp_path):
    figures = run(tmp_path, range_leads([44, 30, 21, 16]), case_leads(linear, -46.5, 230, 130, 400))
    assert "trim_step_mv" not in figures and "trim_hi_mv" not in figures
    assert "shift_dn_reach_mv" not in figures
    assert figures["shift_up_reach_mv"] == pytest.approx(130, abs=0.01)


def test_a_missing_block_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(Path, "read_text", lambda self: "no deck here")
    with pytest.raises(SearchError):
        run(tmp_path, range_leads([44, 30, 21, 16]), case_leads(linear, -46.5, 44.2, 130, 125))


def test_every_range_rising_is_monotonic(tmp_path):
    figures = run(tmp_path, range_leads([44, 30, 21, 16]), case_leads(linear, -46.5, 44.2, 130, 125))
    assert figures["monotonic_every_range"] == 1
    assert [figures[f"monotonic_r{g}"] for g in range(4)] == [1, 1, 1, 1]


def test_a_fold_back_at_one_range_is_caught(tmp_path):
    leads = range_leads([44, 30, 21, 16])
    # range 0: the lead at -200 mV above the lead at -60 mV, as a folding curve gives
    leads[6] = leads[5] + 5
    figures = run(tmp_path, leads, case_leads(linear, -46.5, 44.2, 130, 125))
    assert figures["monotonic_every_range"] == 0
    assert [figures[f"monotonic_r{g}"] for g in range(4)] == [0, 1, 1, 1]
    # the same fold at range 3 only
    leads = range_leads([44, 30, 21, 16])
    leads[8 * 3 + 3] = leads[8 * 3 + 5] - 1
    figures = run(tmp_path, leads, case_leads(linear, -46.5, 44.2, 130, 125))
    assert [figures[f"monotonic_r{g}"] for g in range(4)] == [1, 1, 1, 0]


def test_a_missing_edge_at_one_range_is_not_monotonic(tmp_path):
    edges = [1] * 32
    edges[8 * 2 + 7] = 0
    figures = run(tmp_path, range_leads([44, 30, 21, 16]), case_leads(linear, -46.5, 44.2, 130, 125), edges)
    assert figures["monotonic_every_range"] == 0
    assert [figures[f"monotonic_r{g}"] for g in range(4)] == [1, 1, 0, 1]


def history_leads(zero_leads, after_low, after_high):
    """Leads of the history slots at every range: zero input after -200 mV, then after +200 mV,
    shifted from the range's own lead at zero input by the given equivalent inputs (mV) at 0.4 ps/mV."""
    leads = []
    for zero in zero_leads:
        leads += [zero + 0.4 * after_low, zero + 0.4 * after_high]
    return leads


def test_history_is_the_signed_shift_at_the_range_kept(tmp_path):
    zeros = [44, 30, 21, 16]
    figures = run(tmp_path, range_leads(zeros), case_leads(linear, -46.5, 44.2, 130, 125),
                  history_leads=history_leads(zeros, -1.5, 2.0))
    assert figures["range_kept"] == 1
    assert figures["history_mv"] == pytest.approx(3.5, abs=0.01)
    assert [figures[f"history_r{g}_mv"] for g in range(4)] == pytest.approx([3.5] * 4, abs=0.01)
    # a memory that pulls the other way reads negative
    figures = run(tmp_path, range_leads(zeros), case_leads(linear, -46.5, 44.2, 130, 125),
                  history_leads=history_leads(zeros, 2.0, -1.5))
    assert figures["history_mv"] == pytest.approx(-3.5, abs=0.01)


def test_history_is_read_at_the_range_kept_only(tmp_path):
    zeros = [44, 30, 21, 16]
    leads = history_leads(zeros, 0, 0)
    # range 2 alone remembers, 5 mV
    leads[5] += 0.4 * 5
    figures = run(tmp_path, range_leads(zeros), case_leads(linear, -46.5, 44.2, 130, 125), history_leads=leads)
    assert figures["range_kept"] == 1
    assert figures["history_mv"] == pytest.approx(0, abs=0.01)
    assert figures["history_r2_mv"] == pytest.approx(5, abs=0.01)
    # the same history with range 2 kept
    figures = run(tmp_path, range_leads([16, 21, 30, 44]), case_leads(linear, -46.5, 44.2, 130, 125),
                  history_leads=leads)
    assert figures["range_kept"] == 2
    assert figures["history_mv"] == pytest.approx(5, abs=0.01)


def test_a_missing_history_edge_prints_no_figure(tmp_path):
    zeros = [44, 30, 21, 16]
    edges = [1] * 8
    edges[3] = 0
    figures = run(tmp_path, range_leads(zeros), case_leads(linear, -46.5, 44.2, 130, 125),
                  history_leads=history_leads(zeros, -1.5, 2.0), history_edges=edges)
    assert "history_mv" not in figures and "history_r1_mv" not in figures
    assert figures["history_r0_mv"] == pytest.approx(3.5, abs=0.01)


def test_a_gain_that_falls_prints_no_history(tmp_path):
    zeros = [44, 30, 21, 16]
    leads = range_leads(zeros)
    # range 1: -30 and +30 mV swapped
    leads[8 + 3], leads[8 + 4] = leads[8 + 4], leads[8 + 3]
    figures = run(tmp_path, leads, case_leads(linear, -46.5, 44.2, 130, 125),
                  history_leads=history_leads(zeros, -1.5, 2.0))
    assert figures["range_kept"] == 1
    assert "history_r1_mv" not in figures
    assert "history_mv" not in figures
