import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "tdc_post.py"
spec = importlib.util.spec_from_file_location("tdc_post", SCRIPT)
tdc_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tdc_post)

SUPPLY = 1.8
THRESHOLDS = [70.25, 98.25, 125.75, 153.75, 181.25, 209.25, 236.75]


def bits_at(lead, thresholds):
    return [SUPPLY if lead > edge else 0.0 for edge in thresholds]


def format_rows(columns, rows):
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def coarse_rows(thresholds, step=10.0, first=30.0, count=35, descending=True):
    leads = first + step * np.arange(count)
    if descending:
        leads = leads[::-1]
    rows = []
    for lead in leads:
        levels = bits_at(lead, thresholds)
        rows.append([lead, SUPPLY] + levels + levels)
    return rows


def fine_rows(thresholds, half_width=0.25):
    """Two conversions a stage, just below and just above its threshold."""
    rows = []
    for stage, edge in enumerate(thresholds):
        for lead in (edge - half_width, edge + half_width):
            levels = bits_at(lead, thresholds)
            rows.append([lead, stage, SUPPLY] + levels + levels)
    return rows


def bisect_rows(thresholds, coarse, tries=5):
    """Conversions as the bench makes them: the sweep's brackets halved tries times."""
    leads = np.array(sorted(row[0] for row in coarse))
    step = leads[1] - leads[0]
    low, high = [], []
    for edge in thresholds:
        zeros = np.count_nonzero(leads <= edge)
        low.append(leads[0] + (zeros - 1) * step)
        high.append(leads[0] + zeros * step)
    rows = []
    for _ in range(tries):
        for stage in range(len(thresholds)):
            lead = (low[stage] + high[stage]) / 2
            levels = bits_at(lead, thresholds)
            rows.append([lead, stage, SUPPLY] + levels + levels)
            if lead > thresholds[stage]:
                high[stage] = lead
            else:
                low[stage] = lead
    return rows


def write(folder, coarse=None, fine=None):
    coarse = coarse_rows(THRESHOLDS) if coarse is None else coarse
    fine = fine_rows(THRESHOLDS) if fine is None else fine
    (folder / tdc_post.COARSE).write_text(format_rows(tdc_post.COARSE_COLUMNS, coarse))
    (folder / tdc_post.FINE).write_text(format_rows(tdc_post.FINE_COLUMNS, fine))


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = tdc_post.main()
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return status, figures, captured.err


def test_known_thresholds(tmp_path, monkeypatch, capsys):
    write(tmp_path)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    lsb = (THRESHOLDS[-1] - THRESHOLDS[0]) / 6
    assert figures["lsb_ps"] == pytest.approx([lsb], abs=1e-3)
    expected = np.diff(THRESHOLDS) / lsb - 1
    assert figures["dnl_lsb"] == pytest.approx(list(expected), abs=1e-4)
    for stage, edge in enumerate(THRESHOLDS):
        assert figures[f"threshold{stage}_ps"] == pytest.approx([edge], abs=1e-3)
    assert figures["resolution_ps"] == pytest.approx([0.5], abs=1e-3)
    assert figures["missing_codes"] == [0]
    assert figures["coarse_offset_ps"][0] <= 5.0
    assert figures["bubbles"] == [0] and figures["code_reversals"] == [0]
    assert figures["bank_mismatches"] == [0] and figures["unsettled_outputs"] == [0]


def test_bisection_finds_each_threshold(tmp_path, monkeypatch, capsys):
    edges = [66.3, 97.1, 121.9, 150.2, 183.7, 208.8, 241.4]
    coarse = coarse_rows(edges)
    write(tmp_path, coarse, bisect_rows(edges, coarse))
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["resolution_ps"][0] <= 10 / 2**5 + 1e-6
    for stage, edge in enumerate(edges):
        assert figures[f"threshold{stage}_ps"][0] == pytest.approx(edge, abs=0.16)
    lsb = (edges[-1] - edges[0]) / 6
    assert figures["dnl_lsb"] == pytest.approx(list(np.diff(edges) / lsb - 1), abs=0.012)


def test_wide_code_reads_positive(tmp_path, monkeypatch, capsys):
    # code 3 twice as wide as the others
    edges = [60.0, 80.0, 100.0, 140.0, 160.0, 180.0, 200.0]
    write(tmp_path, coarse_rows(edges), fine_rows(edges))
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    lsb = 140 / 6
    assert figures["dnl_lsb"][2] == pytest.approx(40 / lsb - 1, abs=1e-4)
    assert figures["dnl_lsb"][0] == pytest.approx(20 / lsb - 1, abs=1e-4)
    assert max(figures["dnl_lsb"]) == figures["dnl_lsb"][2]


@pytest.mark.parametrize("descending", [True, False])
def test_row_order_does_not_matter(tmp_path, monkeypatch, capsys, descending):
    edges = [60.0, 80.0, 100.0, 140.0, 160.0, 180.0, 200.0]
    fine = fine_rows(edges)
    write(tmp_path, coarse_rows(edges, descending=descending), fine if descending else fine[::-1])
    _, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert figures["dnl_lsb"][2] == pytest.approx(40 / (140 / 6) - 1, abs=1e-4)
    assert figures["code_reversals"] == [0]


def test_fine_conversions_resolve_below_the_sweep_step(tmp_path, monkeypatch, capsys):
    # 3 ps moves stage 3 inside one step of the sweep; only the bisection sees it
    edges = list(THRESHOLDS)
    edges[3] += 3.0
    write(tmp_path, coarse_rows(THRESHOLDS), fine_rows(edges))
    _, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert figures["threshold3_ps"] == pytest.approx([edges[3]], abs=1e-3)
    lsb = (edges[6] - edges[0]) / 6
    assert figures["dnl_lsb"][2] == pytest.approx((edges[3] - edges[2]) / lsb - 1, abs=1e-4)
    assert figures["dnl_lsb"][3] == pytest.approx((edges[4] - edges[3]) / lsb - 1, abs=1e-4)


def test_missing_code(tmp_path, monkeypatch, capsys):
    edges = [60.0, 80.0, 100.0, 120.0, 120.0, 160.0, 180.0]
    write(tmp_path, coarse_rows(edges), fine_rows(edges))
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["missing_codes"] == [1]
    assert figures["dnl_lsb"][3] == pytest.approx(-1.0)


def test_bubble_reversal_and_bank_mismatch_are_counted(tmp_path, monkeypatch, capsys):
    coarse = coarse_rows(THRESHOLDS)
    row = {lead: index for index, lead in enumerate(row[0] for row in coarse)}
    # codes 2 and 1 of two neighbouring conversions swapped, banks with them
    upper, lower = row[100.0], row[90.0]
    coarse[upper][1:], coarse[lower][1:] = coarse[lower][1:], coarse[upper][1:]
    fine = fine_rows(THRESHOLDS)
    # a bubble in a conversion aimed at stage 0, which the bank does not hold
    assert fine[1][1] == 0 and fine[1][3] == SUPPLY
    fine[1][3 + 2] = SUPPLY
    fine[3][3 + 7 + 2] = SUPPLY
    write(tmp_path, coarse, fine)
    _, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert figures["bubbles"] == [1]
    assert figures["code_reversals"] == [1]
    assert figures["bank_mismatches"] == [2]


def test_unsettled_output_is_counted(tmp_path, monkeypatch, capsys):
    fine = fine_rows(THRESHOLDS)
    fine[5][3 + 4] = 0.45 * SUPPLY
    write(tmp_path, fine=fine)
    _, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert figures["unsettled_outputs"] == [1]


def test_stage_read_against_its_lead_fails(tmp_path, monkeypatch, capsys):
    fine = fine_rows(THRESHOLDS)
    # stage 4 reads 1 below its threshold and 0 above it
    fine[8][3 + 4], fine[9][3 + 4] = SUPPLY, 0.0
    write(tmp_path, fine=fine)
    status, figures, error = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures
    assert "stage 4 read 1" in error


def test_fine_record_without_a_stage_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, fine=[row for row in fine_rows(THRESHOLDS) if row[1] != 6])
    status, _, error = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and "each of the 7 stages" in error


@pytest.mark.parametrize("record", [tdc_post.COARSE, tdc_post.FINE])
def test_missing_record_fails(tmp_path, monkeypatch, capsys, record):
    write(tmp_path)
    (tmp_path / record).unlink()
    status, figures, error = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures
    assert "cannot read" in error


@pytest.mark.parametrize("record", [tdc_post.COARSE, tdc_post.FINE])
def test_garbled_record_fails(tmp_path, monkeypatch, capsys, record):
    write(tmp_path)
    path = tmp_path / record
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, figures, error = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures
    assert "numbers" in error


def test_wrong_header_truncated_row_and_uneven_sweep_fail(tmp_path, monkeypatch, capsys):
    write(tmp_path)
    path = tmp_path / tdc_post.COARSE
    path.write_text(path.read_text().replace("bank6", "bank7", 1))
    assert run(tmp_path, monkeypatch, capsys)[0] != 0

    write(tmp_path)
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:5])
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path, monkeypatch, capsys)[0] != 0

    write(tmp_path)
    lines = path.read_text().splitlines()
    del lines[4]
    path.write_text("\n".join(lines) + "\n")
    status, _, error = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and "equal steps" in error
