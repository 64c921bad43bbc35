import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "tdc_post.py"
spec = importlib.util.spec_from_file_location("tdc_post", SCRIPT)
tdc_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tdc_post)

SUPPLY = 1.8


def thermometer(code):
    return [SUPPLY if stage < code else 0.0 for stage in range(7)]


def write_record(folder, codes, first=0.0, step=1.0, rows=None):
    lines = [" ".join(tdc_post.COLUMNS)]
    rows = rows or [thermometer(code) for code in codes]
    for index, levels in enumerate(rows):
        values = [first + index * step, SUPPLY] + list(levels)
        lines.append(" ".join(f"{value:.6e}" for value in values))
    (folder / tdc_post.RECORD).write_text("\n".join(lines) + "\n")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = tdc_post.main()
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return status, figures, captured.err


def codes_of(widths):
    return [code for code, width in enumerate(widths) for _ in range(width)]


def test_known_widths_with_one_double_code(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, codes_of([10, 20, 20, 40, 20, 20, 20, 10]), first=-5.0, step=0.5)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    lsb = 0.5 * 140 / 6
    assert figures["lsb_ps"] == pytest.approx([lsb], abs=1e-3)
    expected = [20 / (140 / 6) - 1] * 2 + [40 / (140 / 6) - 1] + [20 / (140 / 6) - 1] * 3
    assert figures["dnl_lsb"] == pytest.approx(expected, abs=1e-4)
    assert figures["dnl_lsb"][2] == pytest.approx(0.7143, abs=1e-4)
    assert figures["missing_codes"] == [0]
    # stage k turns on after all conversions below code k + 1
    edges = np.cumsum([10, 20, 20, 40, 20, 20, 20])
    assert figures["threshold0_ps"] == pytest.approx([-5.0 - 0.25 + 0.5 * edges[0]])
    assert figures["threshold6_ps"] == pytest.approx([-5.0 - 0.25 + 0.5 * edges[6]])
    assert figures["threshold3_ps"][0] > figures["threshold2_ps"][0]
    assert figures["bubbles"] == [0] and figures["code_reversals"] == [0]


def test_missing_code(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, codes_of([5, 10, 10, 10, 10, 0, 10, 5]))
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["missing_codes"] == [1]
    assert figures["dnl_lsb"][4] == pytest.approx(-1.0)
    assert figures["dnl_lsb"][0] == pytest.approx(0.2)


def test_missing_end_code_counts(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, codes_of([0, 10, 10, 10, 10, 10, 10, 5]))
    _, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert figures["missing_codes"] == [1]


def test_bubble_and_reversal_keep_code_density(tmp_path, monkeypatch, capsys):
    codes = codes_of([4, 8, 8, 8, 8, 8, 8, 4])
    codes[11], codes[12] = codes[12], codes[11]  # a 2 before a 1: one reversal, widths unchanged
    rows = [thermometer(code) for code in codes]
    assert codes[20] == 3
    rows[20] = [SUPPLY, 0.0, SUPPLY, SUPPLY] + [0.0] * 3  # still three ones, as a bubble
    write_record(tmp_path, codes, rows=rows)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["dnl_lsb"] == pytest.approx([0.0] * 6)
    assert figures["bubbles"] == [1]
    assert figures["code_reversals"] == [1]


def test_unsettled_output_is_counted(tmp_path, monkeypatch, capsys):
    rows = [thermometer(code) for code in codes_of([2, 3, 3, 3, 3, 3, 3, 2])]
    rows[5][1] = 0.45 * SUPPLY
    write_record(tmp_path, None, rows=rows)
    _, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert figures["unsettled_outputs"] == [1]


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    status, figures, error = run(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "dnl_lsb" not in figures
    assert "cannot read" in error


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, codes_of([2, 3, 3, 3, 3, 3, 3, 2]))
    path = tmp_path / tdc_post.RECORD
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    status, figures, error = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and not figures
    assert "not 9 numbers" in error


def test_wrong_header_and_uneven_lead_fail(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, codes_of([2, 3, 3, 3, 3, 3, 3, 2]))
    path = tmp_path / tdc_post.RECORD
    text = path.read_text()
    path.write_text(text.replace("q6", "q7", 1))
    assert run(tmp_path, monkeypatch, capsys)[0] != 0

    write_record(tmp_path, codes_of([2, 3, 3, 3, 3, 3, 3, 2]))
    lines = path.read_text().splitlines()
    del lines[4]
    path.write_text("\n".join(lines) + "\n")
    status, _, error = run(tmp_path, monkeypatch, capsys)
    assert status != 0 and "equal steps" in error


def test_falling_sweep_reads_as_rising(tmp_path, monkeypatch, capsys):
    codes = codes_of([10, 20, 20, 40, 20, 20, 20, 10])
    write_record(tmp_path, codes[::-1], first=100.0, step=-0.5)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["dnl_lsb"][2] == pytest.approx(40 / (140 / 6) - 1, abs=1e-4)
    assert figures["threshold0_ps"] == pytest.approx([100.0 - 0.5 * 159 - 0.25 + 0.5 * 10])
    assert figures["code_reversals"] == [0]


def test_truncated_row_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, codes_of([2, 3, 3, 3, 3, 3, 3, 2]))
    path = tmp_path / tdc_post.RECORD
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:5])
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path, monkeypatch, capsys)[0] != 0
