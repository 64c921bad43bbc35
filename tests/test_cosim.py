import re
import shutil
import sys
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane_measure  # noqa: E402

BUILD = ROOT / "benches" / "cosim" / "build.sh"
DEMO = ROOT / "benches" / "cosim" / "demo.sp"
SETTINGS = ROOT / "tests" / "cases" / "lane_config.txt"

# Codes of one demo word by bit, oldest first, as the demo deck drives them.
DEMO_CODES = [7, 0, 5, 2, 0, 7, 4, 3, 1, 6, 3, 4, 4, 3, 7, 0]
DEMO_TIMES = [95, 105, 115, 125]

# Thresholds that depend on the two newest decisions, so that a word
# decided with them differs from the mid-scale one.
VARIANT_THRESHOLDS = [14 + (6 if h & 8 else -6) + (2 if h & 4 else -2) for h in range(16)]
VARIANT_TRIMS = [3, 9, 21, 30]
VARIANT_RANGES = [2, 0, 3, 1]
VARIANT_DELAY = 37


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def settings_text(thresholds, trims, ranges, delay):
    lines = ["# test settings"]
    lines += [f"threshold {h} {value}" for h, value in enumerate(thresholds)]
    lines += [f"trim {k} {value}" for k, value in enumerate(trims)]
    lines += [f"range {k} {value}" for k, value in enumerate(ranges)]
    lines += [f"delay {delay}"]
    return "\n".join(lines) + "\n"


def steady_word(codes, thresholds):
    """Word that the DFE settles to when the same codes repeat every word."""
    finals = set()
    for start in range(16):
        history = start
        for _ in range(4):
            word = 0
            for j, code in enumerate(codes):
                decision = int(4 * code > thresholds[history])
                word |= decision << j
                history = (decision << 3) | (history >> 1)
        finals.add(word)
    assert len(finals) == 1, "demo word does not settle"
    return finals.pop()


def build(out):
    tool("ngspice")
    tool("verilator")
    result = subprocess.run([BUILD, out], capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    library = Path(out) / "lane_cosim.so"
    assert library.is_file()
    return library


def run_demo(library, tmp_path, settings=None):
    """Runs the demo deck in tmp_path, where the library looks for lane_settings.txt."""
    if settings is not None:
        (tmp_path / "lane_settings.txt").write_text(settings)
    deck = DEMO.read_text()
    assert 'simulation="build/cosim/lane_cosim.so"' in deck
    deck = deck.replace('simulation="build/cosim/lane_cosim.so"', f'simulation="{library}"')
    path = tmp_path / "demo.sp"
    path.write_text(deck)
    result = subprocess.run(
        [tool("ngspice"), "-b", path], cwd=tmp_path, capture_output=True, text=True, timeout=300
    )
    return result.returncode, result.stdout + result.stderr


def demo_results(output):
    words = {int(t): (int(d), int(v)) for t, d, v in re.findall(r"demo_word (\d+) ns: data (\d+) valid (\d+)", output)}
    trims = {int(k): int(c) for k, c in re.findall(r"demo_trim (\d): (\d+)", output)}
    ranges = {int(k): int(c) for k, c in re.findall(r"demo_range (\d): (\d+)", output)}
    delay = re.findall(r"demo_delay: (\d+)", output)
    status = re.findall(r"demo_status: (\d+)", output)
    return words, trims, ranges, int(delay[0]) if delay else None, int(status[0]) if status else None


def check_demo(library, tmp_path, settings):
    returncode, output = run_demo(library, tmp_path, settings)
    assert returncode == 0, output[-3000:]
    words, trims, ranges, delay, status = demo_results(output)
    read = lane_measure.read_settings(tmp_path / "lane_settings.txt")
    expected = steady_word(DEMO_CODES, read["threshold"])
    assert words == {t: (expected, 1) for t in DEMO_TIMES}, f"expected {expected:#06x}, got {words}"
    assert trims == dict(enumerate(read["trim"]))
    assert ranges == dict(enumerate(read["range"]))
    assert delay == read["delay"]
    assert status == 0x44  # mission state, data valid
    return expected


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    # a build of its own, so that a sign-off run beside the tests keeps build/cosim
    return build(tmp_path_factory.mktemp("cosim"))


def test_demo_with_lane_settings(library, tmp_path):
    word = check_demo(library, tmp_path, SETTINGS.read_text())
    if lane_measure.read_settings(SETTINGS)["threshold"] == [14] * 16:
        assert word == 0x5A65


def test_settings_are_read_at_run_time(library, tmp_path):
    # the same library, run in two folders with different settings
    word = check_demo(library, tmp_path, GOOD)
    assert word != steady_word(DEMO_CODES, [14] * 16)
    other = tmp_path / "other"
    other.mkdir()
    check_demo(library, other, SETTINGS.read_text())


GOOD = settings_text(VARIANT_THRESHOLDS, VARIANT_TRIMS, VARIANT_RANGES, VARIANT_DELAY)
BAD_SETTINGS = {
    "unknown keyword": GOOD + "gain 3\n",
    "missing threshold": GOOD.replace("threshold 7 ", "# threshold 7 "),
    "repeated trim": GOOD + "trim 2 5\n",
    "missing range": GOOD.replace("range 2 ", "# range 2 "),
    "range out of range": GOOD.replace(f"range 0 {VARIANT_RANGES[0]}", "range 0 4"),
    "threshold out of range": GOOD.replace(f"threshold 3 {VARIANT_THRESHOLDS[3]}\n", "threshold 3 32\n"),
    "delay out of range": GOOD.replace(f"delay {VARIANT_DELAY}", "delay 64"),
    "not a number": GOOD.replace(f"delay {VARIANT_DELAY}", "delay 3x"),
    "extra field": GOOD.replace("trim 1 9", "trim 1 9 4"),
    "empty": "",
}


@pytest.mark.parametrize("case", sorted(BAD_SETTINGS))
def test_bad_settings_stop_the_run(library, tmp_path, case):
    assert BAD_SETTINGS[case] != GOOD
    returncode, output = run_demo(library, tmp_path, BAD_SETTINGS[case])
    assert returncode != 0, output[-2000:]
    assert "%Fatal" in output and "lane_cosim" in output
    assert "demo_word" not in output


def test_missing_settings_stop_the_run(library, tmp_path):
    returncode, output = run_demo(library, tmp_path)
    assert returncode != 0
    assert "cannot open settings file" in output
