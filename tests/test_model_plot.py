import json
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtri

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import plot_eye  # noqa: E402
from frontend import FrontEnd  # noqa: E402


def test_plot_writes_the_eye_and_prints_its_figures(tmp_path, capsys):
    front = FrontEnd.synthetic(cursors_mv=[100.0, 10.0], crosstalk_mv=[[6.0], [6.0]], noise_mv_rms=2.0,
                               delay_ui=np.full(64, 0.5), zero_mv=-45.0)
    front.save(tmp_path / "frontend.json")
    trained = {"range": [0] * 4, "trim": [16] * 4, "delay": 3, "thresholds": [14] * 16}
    (tmp_path / "training.json").write_text(json.dumps(trained))
    code = plot_eye.main(["--frontend", str(tmp_path / "frontend.json"), "--training", str(tmp_path / "training.json"),
                          "--run", "synthetic front end", "--out", str(tmp_path / "eye.png")])
    assert code == 0
    assert (tmp_path / "eye.png").read_bytes()[:4] == b"\x89PNG"
    printed = capsys.readouterr().err
    height = float(next(line for line in printed.splitlines() if line.startswith("eye_height_mv")).split("=")[1])
    # the worst crosstalk (-12 mV) comes with a quarter of the bits, so the noise reaches 1e-12 / 0.25 there
    assert height == pytest.approx(2 * (100 - 10 - 12 + 2 * ndtri(4e-12)), abs=0.3)


def test_plot_fails_on_a_missing_training(tmp_path):
    front = FrontEnd.synthetic(cursors_mv=[100.0])
    front.save(tmp_path / "frontend.json")
    assert plot_eye.main(["--frontend", str(tmp_path / "frontend.json"), "--training", str(tmp_path / "none.json"),
                          "--run", "x", "--out", str(tmp_path / "eye.png")]) == 1
    assert not (tmp_path / "eye.png").exists()
