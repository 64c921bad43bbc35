import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "ta.sp"
ROWS = [10, 20, 30, 40, 50, 60]
PRINTED = [100, -20]
COPIES = len(ROWS) + len(PRINTED)
HALF = 0.9


def name(lead):
    return f"m{-lead}" if lead < 0 else str(lead)


def figure_lines():
    text = DECK.read_text()
    start = text.index("* FIGURES")
    return text[start:text.index(".endc", start)]


def run_figures(measured, tmp_path):
    """Runs the deck's figure lines on given measures and returns every printed figure."""
    lets = "\n".join(f"let {key} = {value!r}" for key, value in measured.items())
    deck = tmp_path / "figures.sp"
    deck.write_text(f"ta figures\nR1 a 0 1\nV1 a 0 1\n.control\nlet half = {HALF}\n{lets}\n"
                    f"{figure_lines()}.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    figures = {}
    for key, value in re.findall(r"^(\w+) = (\S+)\s*$", output, re.M):
        figures.setdefault(key, []).append(float(value))
    return figures, output


def measures(gain=4.5, bend=None, slowest=60, charge=-4e-12):
    """Edges of a straight amplifier, with one output moved by bend = (lead, ps)."""
    measured = {}
    for lead in ROWS + PRINTED:
        shift = bend[1] if bend and bend[0] == lead else 0.0
        measured[f"in_{name(lead)}"] = lead * 1e-12
        measured[f"out_{name(lead)}"] = (gain * lead + shift) * 1e-12
        measured[f"late_in_{name(lead)}"] = 3.4e-9
        measured[f"late_out_{name(lead)}"] = 3.9e-9 if lead == slowest else 3.8e-9
    measured["charge"] = charge
    return measured


def test_straight_amplifier(tmp_path):
    figures, _ = run_figures(measures(), tmp_path)
    assert figures["gain"] == pytest.approx([4.5] * len(ROWS), rel=1e-6)
    assert figures["fit_gain"] == pytest.approx([4.5], rel=1e-6)
    assert figures["nonlinearity_pct"][0] == pytest.approx(0, abs=1e-6)
    assert figures["out_ps_m20"] == pytest.approx([-90.0], rel=1e-6)


def test_bent_amplifier(tmp_path):
    figures, _ = run_figures(measures(bend=(30, 9.0)), tmp_path)
    leads = [float(lead) for lead in ROWS]
    outputs = [4.5 * lead + (9.0 if lead == 30 else 0.0) for lead in leads]
    mean_in, mean_out = sum(leads) / 6, sum(outputs) / 6
    slope = (sum((x - mean_in) * (y - mean_out) for x, y in zip(leads, outputs))
             / sum((x - mean_in) ** 2 for x in leads))
    deviation = max(abs(y - mean_out - slope * (x - mean_in)) for x, y in zip(leads, outputs))
    assert figures["fit_gain"][0] == pytest.approx(slope, rel=1e-6)
    assert figures["nonlinearity_pct"][0] == pytest.approx(100 * deviation / (outputs[-1] - outputs[0]),
                                                           rel=1e-6)
    assert figures["gain"][2] == pytest.approx(4.8, rel=1e-6)


@pytest.mark.parametrize("slowest", [10, 60])
def test_delay_is_the_slowest(tmp_path, slowest):
    figures, _ = run_figures(measures(slowest=slowest), tmp_path)
    assert figures["delay_ps"] == pytest.approx([500.0], rel=1e-6)


def test_energy_per_conversion(tmp_path):
    figures, _ = run_figures(measures(charge=-4e-12), tmp_path)
    assert figures["energy_pj"] == pytest.approx([1e12 * 4e-12 * 2 * HALF / COPIES], rel=1e-6)


def test_missing_measure_is_an_error(tmp_path):
    measured = measures()
    del measured["out_60"]
    figures, output = run_figures(measured, tmp_path)
    assert "out_60" in output and re.search(r"error", output, re.I)
    assert len(figures.get("gain", [])) < len(ROWS)


def test_deck_holds_every_copy():
    text = DECK.read_text()
    for lead in ROWS + PRINTED:
        assert f"Xta_{name(lead)} " in text
        assert re.search(rf"^Xtdc_{name(lead)} oa_{name(lead)} ob_{name(lead)} rst_{name(lead)} vdd 0 tdc_front$",
                         text, re.M)
    assert len(re.findall(r"^Xta_", text, re.M)) == COPIES
