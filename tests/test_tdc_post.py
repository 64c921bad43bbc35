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


def coarse_rows(thresholds, step=4.0, first=0.0, count=100, descending=True):
    leads = first + step * np.arange(count)
    if descending:
        leads = leads[::-1]
    rows = []
    for lead in leads:
        levels = bits_at(lead, thresholds)
        rows.append([lead, SUPPLY] + levels + levels)
    return rows


def fine_rows(thresholds, step=0.5, half_span=2.5, descending=True):
    rows = []
    for stage, edge in enumerate(thresholds):
        centre = np.round(edge / step) * step
        leads = centre + step * np.arange(-int(half_span / step), int(half_span / step) + 1)
        if descending:
            leads = leads[::-1]
        for lead in leads:
            levels = bits_at(lead, thresholds)
            rows.append([lead, stage, SUPPLY] + levels + levels)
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
        # each edge sits halfway between two grid points of 0.5 ps
        assert figures[f"threshold{stage}_ps"] == pytest.approx([edge], abs=1e-3)
    assert figures["step_lsb"] == pytest.approx([0.5 / lsb], abs=1e-4)
    assert figures["missing_codes"] == [0]
    assert figures["coarse_offset_ps"][0] <= 2.0
    assert figures["bubbles"] == [0] and figures["code_reversals"] == [0]
    assert figures["bank_mismatches"] == [0] and figures["unsettled_outputs"] == [0]


def test_wide_code_reads_positive(tmp_path, monkeypatch, capsys):
    # code 3 twice as wide as the others
    edges = [60.25, 80.25, 100.25, 140.25, 160.25, 180.25, 200.25]
    write(tmp_path, coarse_rows(edges), fine_rows(edges))
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    lsb = 140 / 6
    assert figures["dnl_lsb"][2] == pytest.approx(40 / lsb - 1, abs=1e-4)
    assert figures["dnl_lsb"][0] == pytest.approx(20 / lsb - 1, abs=1e-4)
    assert max(figures["dnl_lsb"]) == figures["dnl_lsb"][2]


@pytest.mark.parametrize("descending", [True, False])
def test_sweep_direction_does_not_matter(tmp_path, monkeypatch, capsys, descending):
    edges = [60.25, 80.25, 100.25, 140.25, 160.25, 180.25, 200.25]
    write(tmp_path, coarse_rows(edges, descending=descending), fine_rows(edges, descending=descending))
    _, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert figures["dnl_lsb"][2] == pytest.approx(40 / (140 / 6) - 1, abs=1e-4)
    assert figures["code_reversals"] == [0]


def test_fine_threshold_resolves_below_the_coarse_step(tmp_path, monkeypatch, capsys):
    # 1.5 ps moves stage 3 inside one coarse step; only the fine sweep sees it
    edges = list(THRESHOLDS)
    edges[3] += 1.5
    write(tmp_path, coarse_rows(THRESHOLDS), fine_rows(edges))
    _, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert figures["threshold3_ps"] == pytest.approx([edges[3]], abs=1e-3)
    lsb = (edges[6] - edges[0]) / 6
    assert figures["dnl_lsb"][2] == pytest.approx((edges[3] - edges[2]) / lsb - 1, abs=1e-4)
    assert figures["dnl_lsb"][3] == pytest.approx((edges[4] - edges[3]) / lsb - 1, abs=1e-4)


def test_missing_code(tmp_path, monkeypatch, capsys):
    edges = [60.25, 80.25, 100.25, 120.25, 120.25, 160.25, 180.25]
    coarse = coarse_rows(edges)
    fine = fine_rows(edges)
    write(tmp_path, coarse, fine)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["missing_codes"] == [1]
    assert figures["dnl_lsb"][3] == pytest.approx(-1.0)


def test_bubble_reversal_and_bank_mismatch_are_counted(tmp_path, monkeypatch, capsys):
    coarse = coarse_rows(THRESHOLDS)
    row = {lead: index for index, lead in enumerate(row[0] for row in coarse)}
    # a bubble that keeps three ones, which the bank does not hold
    coarse[row[132.0]][2 + 1] = 0.0
    coarse[row[132.0]][2 + 3] = SUPPLY
    # codes 2 and 1 of two neighbouring conversions swapped, banks with them
    upper, lower = row[100.0], row[96.0]
    coarse[upper][1:], coarse[lower][1:] = coarse[lower][1:], coarse[upper][1:]
    fine = fine_rows(THRESHOLDS)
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


def test_fine_sweep_that_misses_its_edge_fails(tmp_path, monkeypatch, capsys):
    fine = [row for row in fine_rows(THRESHOLDS) if not (row[1] == 4 and row[0] < THRESHOLDS[4])]
    write(tmp_path, fine=fine)
    status, figures, error = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures
    assert "does not reach from 0 to 1" in error


def test_fine_sweep_without_a_stage_fails(tmp_path, monkeypatch, capsys):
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


def test_wrong_header_truncated_row_and_uneven_lead_fail(tmp_path, monkeypatch, capsys):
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


def test_fine_steps_must_agree_between_stages(tmp_path, monkeypatch, capsys):
    fine = [row for row in fine_rows(THRESHOLDS) if row[1] != 2]
    fine += [row for row in fine_rows(THRESHOLDS, step=0.25) if row[1] == 2]
    write(tmp_path, fine=fine)
    status, _, error = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and "other steps" in error
