import re
import shutil
import subprocess
from pathlib import Path

import pytest

from deck_blocks import SearchError, block

DECK = Path(__file__).resolve().parents[1] / "benches" / "conversion.sp"
TARGETS = (4, 2, 6, 7)


def harness(text, boundaries_mv, bisect_first=12):
    """The deck's bisection, fed by a noiseless sub-lane whose code steps up at the given boundary."""
    brackets = block(text, "* BISECTION BRACKETS", "let kept = 0")
    step = block(text, "  * BISECTION", "  * trim bits of sub-lane k")
    figures = block(text, "* BOUNDARIES", "* TIME AND MARGIN")
    boundary = "\n".join(f"let boundary[{k}] = {value}m" for k, value in enumerate(boundaries_mv))
    target = "\n".join(f"let target[{k}] = {value}" for k, value in enumerate(TARGETS))
    sources = "\n".join(f"vin{k} in{k} 0 0\nrin{k} in{k} 0 1k" for k in range(4))
    return f"""bisection of the conversion bench on a known code curve
{sources}
.control
op
let common = 0.9
let bisect_first = {bisect_first}
let trim_last = bisect_first - 1
let bisect_limit = bisect_first + 20
let target = vector(4)
{target}
let boundary = vector(4)
{boundary}
let runs = vector(4)*0
{brackets}
let level = 0
let k = 0
let n = trim_last
let running = 1
while running
  let code = target[k] - 1
  if probe[k] ge boundary[k]
    let code = target[k]
  end
  if (n ge bisect_first) & (finished[k] eq 0)
    let runs[k] = runs[k] + 1
  end
{step}
  let k = k + 1
  if k eq 4
    let k = 0
    let n = n + 1
  end
  let running = (n lt bisect_limit) & ((finished[0] & finished[1] & finished[2] & finished[3]) eq 0)
end
{figures}
let high_0 = high[0]
let high_3 = high[3]
let at_high_0 = at_high[0]
let at_high_3 = at_high[3]
let runs_most = vecmax(runs)
print high_0 high_3 at_high_0 at_high_3 runs_most
.endc
.end
"""


def run(text, boundaries_mv, tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SearchError("ngspice is not installed")
    path = tmp_path / "search.sp"
    path.write_text(harness(text, boundaries_mv))
    result = subprocess.run([ngspice, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", output, re.MULTILINE)}
    wanted = ("zero_mv", "code1_mv", "code6_mv", "code7_mv", "bracketed", "conversions", "runs_most",
              "high_0", "high_3", "at_high_0", "at_high_3")
    missing = [name for name in wanted if name not in figures]
    if result.returncode != 0 or missing:
        raise SearchError(f"the bisection printed no {', '.join(missing) or 'figures'}:\n{output[-2000:]}")
    return figures


@pytest.fixture(scope="module")
def deck():
    return DECK.read_text()


def test_boundaries_inside_the_first_brackets(deck, tmp_path):
    figures = run(deck, (3.1, -27.3, 33.3, 51.2), tmp_path)
    assert abs(figures["zero_mv"] - 3.1) <= 0.16
    assert abs(figures["code1_mv"] + 27.3) <= 0.2
    assert abs(figures["code6_mv"] - 33.3) <= 0.2
    assert abs(figures["code7_mv"] - 51.2) <= 0.28
    assert figures["bracketed"] == 1
    assert figures["runs_most"] == 7
    assert figures["conversions"] == 12 + 7


def test_sign_of_the_zero(deck, tmp_path):
    figures = run(deck, (-3.1, -27.3, 33.3, 51.2), tmp_path)
    assert abs(figures["zero_mv"] + 3.1) <= 0.16


def test_boundaries_past_the_first_brackets(deck, tmp_path):
    figures = run(deck, (27.0, -75.0, 8.0, 95.0), tmp_path)
    assert abs(figures["zero_mv"] - 27.0) <= 0.16
    assert abs(figures["code1_mv"] + 75.0) <= 0.2
    assert abs(figures["code6_mv"] - 8.0) <= 0.2
    assert abs(figures["code7_mv"] - 95.0) <= 0.28
    assert figures["bracketed"] == 1
    assert figures["runs_most"] > 7


def test_timing_conversion_sits_just_past_the_boundary(deck, tmp_path):
    figures = run(deck, (3.1, -27.3, 33.3, 51.2), tmp_path)
    assert 3.1 <= 1000 * figures["high_0"] <= 3.1 + 0.32
    assert 51.2 <= 1000 * figures["high_3"] <= 51.2 + 0.55
    assert figures["at_high_0"] >= 12


def test_boundary_past_the_outer_bracket_is_flagged(deck, tmp_path):
    figures = run(deck, (55.0, -27.3, 33.3, 51.2), tmp_path)
    assert figures["bracketed"] == 0
    assert figures["zero_mv"] > 39.0
    # one more conversion at the bracket's end gives the timing
    assert 1000 * figures["high_0"] == pytest.approx(40.0)
    assert figures["at_high_0"] >= 12


def test_missing_bisection_fails(deck, tmp_path):
    garbled = deck.replace("  * BISECTION\n", "  * SEARCH\n")
    with pytest.raises(SearchError):
        run(garbled, (3.1, -27.3, 33.3, 51.2), tmp_path)


def test_missing_figures_fail(deck, tmp_path):
    garbled = deck.replace("let zero_mv =", "let zero_volts =")
    with pytest.raises(SearchError):
        run(garbled, (3.1, -27.3, 33.3, 51.2), tmp_path)
