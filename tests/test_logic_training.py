import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches" / "logic"
sys.path.insert(0, str(HARNESS))

from model.frontend import FrontEnd  # noqa: E402
from training import TrainingError, quarter_codes, shift_table, train  # noqa: E402

EVEN = np.arange(-45.0, 46.0, 15.0)


def test_quarter_codes_of_an_even_curve():
    assert quarter_codes(EVEN, [0.0, -45.0, 45.0]) == pytest.approx([14.0, 2.0, 26.0])
    assert quarter_codes(EVEN, [120.0, -120.0, 7.5]) == pytest.approx([46.0, -18.0, 16.0])


def test_quarter_codes_follow_an_uneven_curve_inside():
    boundaries = np.array([-50.0, -30.0, -15.0, 0.0, 10.0, 25.0, 50.0])
    assert quarter_codes(boundaries, [-40.0, 5.0, 37.5]) == pytest.approx([4.0, 16.0, 24.0])


def test_shift_table_of_equal_shifts():
    frontend = FrontEnd.synthetic(cursors_mv=(120.0,), offset_mv=(10.0, -5.0, 0.0, 3.0))
    table = np.array(shift_table(frontend)).reshape(4, 2, 7)
    positions = 4 * np.arange(7) + 2
    for r in range(4):
        assert table[r, 0].tolist() == (positions + 32).tolist()
        assert table[r, 1].tolist() == (positions - 32).tolist()


# The larger shift must land in the lvl_dn half, so a swap of the halves
# or of the sign shows.
def test_shift_table_of_unequal_shifts():
    frontend = FrontEnd.synthetic(cursors_mv=(120.0,), lvl_up_mv=90.0, lvl_dn_mv=-150.0)
    table = np.array(shift_table(frontend)).reshape(4, 2, 7)
    positions = 4 * np.arange(7) + 2
    assert table[1, 0].tolist() == (positions + 24).tolist()
    assert table[1, 1].tolist() == (positions - 40).tolist()


def test_shift_beyond_the_table_is_held_at_its_end(capsys):
    frontend = FrontEnd.synthetic(cursors_mv=(120.0,), lvl_up_mv=600.0, lvl_dn_mv=-600.0)
    table = np.array(shift_table(frontend)).reshape(4, 2, 7)
    assert table.max() == 127 and table.min() == -128
    assert np.all(table[:, 0] >= 2) and np.all(table[:, 1] <= 26)
    assert "beyond the table's reach" in capsys.readouterr().out


def test_missing_front_end_fails(tmp_path):
    with pytest.raises(Exception, match="can't be read|No such file"):
        train(tmp_path / "missing.json", tmp_path / "run")


def test_garbled_front_end_fails(tmp_path):
    path = tmp_path / "frontend.json"
    path.write_text('{"format": "something else"}\n')
    with pytest.raises(Exception, match="not a saved front end"):
        train(path, tmp_path / "run")


def test_unknown_limit_fails(tmp_path):
    with pytest.raises(TrainingError, match="unknown limits"):
        train(tmp_path / "frontend.json", tmp_path / "run", max_wrods=10)


def reference_search(frontend, sublane):
    """The calibration of the specification, step by step on noiseless codes."""
    best = None
    for r in range(4):
        trim = 0
        for bit in range(4, -1, -1):
            trim |= 1 << bit
            one = frontend.boundaries_mv(sublane, range_=r, trim=trim)[3] < 0
            if one:
                trim &= ~(1 << bit)
        if (trim == 0 and one) or (trim == 31 and not one):
            continue
        if best is None or abs(trim - 16) < abs(best[1] - 16):
            best = (r, trim)
    return best


# Calibration alone on the RTL, against the search done here.
def test_calibration_on_the_rtl(tmp_path):
    frontend = FrontEnd.synthetic(cursors_mv=(120.0,), offset_mv=(31.0, -52.0, 4.0, 77.0))
    path = tmp_path / "frontend.json"
    frontend.save(path)
    result = train(path, tmp_path / "run", max_words=700, mission_words=0)
    for k in range(4):
        assert (result["range"][k], result["trim"][k]) == reference_search(frontend, k)
    assert result["status"] & 7 == 2 and result["status"] & 0x80
    assert result["unknown_words"] == 0
    assert Path(result["trace"]).read_text().startswith("word,state,")


FOREIGN_CALLER = """
import importlib.util, json, sys
harness, frontend, workdir = sys.argv[1:]
assert harness not in sys.path
spec = importlib.util.spec_from_file_location("logic_training", harness + "/training.py")
training = importlib.util.module_from_spec(spec)
spec.loader.exec_module(training)
before = list(sys.path)
result = training.train(frontend, workdir, max_words=60, mission_words=0)
assert sys.path == before, "train() left sys.path changed"
print(json.dumps(result))
"""


# A caller that loads the training module by file, with the harness folder
# neither on its sys.path nor in PYTHONPATH.
def test_train_from_a_caller_without_the_harness_on_its_path(tmp_path):
    frontend = FrontEnd.synthetic(cursors_mv=(120.0,))
    path = tmp_path / "frontend.json"
    frontend.save(path)
    dropped = ("PYTHONPATH", "PYTEST_CURRENT_TEST")
    environment = {name: value for name, value in os.environ.items() if name not in dropped}
    completed = subprocess.run([sys.executable, "-c", FOREIGN_CALLER, str(HARNESS), str(path), str(tmp_path / "run")],
                               cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=600)
    assert completed.returncode == 0, completed.stdout[-2000:] + completed.stderr[-2000:]
    result = json.loads(completed.stdout.strip().splitlines()[-1])
    assert result["words"] == 60
    assert result["status"] & 7 == 1 and result["status"] & 0x80
    assert result["unknown_words"] == 0
