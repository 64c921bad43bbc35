import re
import shutil
import subprocess
from pathlib import Path

import pytest

from deck_blocks import SearchError, block

DECK = Path(__file__).resolve().parents[1] / "benches" / "conversion.sp"
WANTED = ("zero_mv", "code1_mv", "code6_mv", "code7_mv", "bracketed", "conversions", "runs_most",
          "zero_second_mv", "trim_second_sublane0", "trim_step_mv", "zero_spread_mv", "zero_spread_steps",
          "high_first_0", "high_3", "at_high_first_0", "at_high_3")


def harness(text, zeros_mv, second_mv, trim0=16, bisect_first=12):
    """The deck's two searches, fed by noiseless sub-lanes whose codes step up at the given boundaries:
    first each sub-lane's zero, then sub-lane 0's zero eight trim codes away and codes 1, 6 and 7."""
    brackets = block(text, "* BISECTION BRACKETS", "let kept = 0")
    step = block(text, "  * BISECTION", "  * trim bits of sub-lane k")
    figures = block(text, "* BOUNDARIES", "* TIME AND MARGIN")
    first = "\n".join(f"let boundary_first[{k}] = {value}m" for k, value in enumerate(zeros_mv))
    second = "\n".join(f"let boundary_second[{k}] = {value}m" for k, value in enumerate(second_mv))
    sources = "\n".join(f"vin{k} in{k} 0 0\nrin{k} in{k} 0 1k" for k in range(4))
    return f"""searches of the conversion bench on known code curves
{sources}
.control
op
let common = 0.9
let bisect_first = {bisect_first}
let trim_last = bisect_first - 1
let bisect_limit = bisect_first + 40
let trim = vector(4)*0 + 16
let trim[0] = {trim0}
let target = vector(4)*0 + 4
let boundary_first = vector(4)
{first}
let boundary_second = vector(4)
{second}
let runs = vector(4)*0
{brackets}
let level = 0
let k = 0
let n = trim_last
let running = 1
while running
  let boundary = boundary_first[k]
  if search[k]
    let boundary = boundary_second[k]
  end
  let code = target[k] - 1
  if probe[k] ge boundary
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
let high_first_0 = high_first[0]
let high_3 = high[3]
let at_high_first_0 = at_high_first[0]
let at_high_3 = at_high[3]
let runs_most = vecmax(runs)
print high_first_0 high_3 at_high_first_0 at_high_3 runs_most
.endc
.end
"""


def run(text, zeros_mv, second_mv, tmp_path, trim0=16):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SearchError("ngspice is not installed")
    path = tmp_path / "search.sp"
    path.write_text(harness(text, zeros_mv, second_mv, trim0))
    result = subprocess.run([ngspice, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", output, re.MULTILINE)}
    missing = [name for name in WANTED if name not in figures]
    if result.returncode != 0 or missing:
        raise SearchError(f"the searches printed no {', '.join(missing) or 'figures'}:\n{output[-2000:]}")
    return figures


@pytest.fixture(scope="module")
def deck():
    return DECK.read_text()


def test_boundaries_inside_the_first_brackets(deck, tmp_path):
    figures = run(deck, (3.1, 2.0, -1.0, 0.5), (-16.1, -27.3, 33.3, 51.2), tmp_path)
    assert abs(figures["zero_mv"] - 3.1) <= 0.16
    assert abs(figures["zero_second_mv"] + 16.1) <= 0.16
    assert abs(figures["code1_mv"] + 27.3) <= 0.2
    assert abs(figures["code6_mv"] - 33.3) <= 0.2
    assert abs(figures["code7_mv"] - 51.2) <= 0.28
    assert figures["bracketed"] == 1
    assert figures["runs_most"] == 5 + 7
    assert figures["conversions"] == 12 + 5 + 7
    assert figures["trim_second_sublane0"] == 24


def test_spread_in_trim_steps(deck, tmp_path):
    figures = run(deck, (3.1, 2.0, -1.0, 0.5), (-16.1, -27.3, 33.3, 51.2), tmp_path)
    assert abs(figures["trim_step_mv"] - 2.4) <= 0.05
    assert abs(figures["zero_spread_mv"] - 4.1) <= 0.32
    assert abs(figures["zero_spread_steps"] - 4.1 / 2.4) <= 0.25


def test_spread_takes_the_widest_pair_in_either_order(deck, tmp_path):
    forward = run(deck, (-2.2, 0.4, 1.6, 0.1), (-21.4, -27.3, 33.3, 51.2), tmp_path)
    backward = run(deck, (1.6, 0.1, -2.2, 0.4), (-17.6, -27.3, 33.3, 51.2), tmp_path)
    for figures in (forward, backward):
        assert abs(figures["zero_spread_mv"] - 3.8) <= 0.32
        assert abs(figures["trim_step_mv"] - 2.4) <= 0.05


def test_sign_of_the_zero(deck, tmp_path):
    figures = run(deck, (-3.1, 2.0, -1.0, 0.5), (-25.5, -27.3, 33.3, 51.2), tmp_path)
    assert abs(figures["zero_mv"] + 3.1) <= 0.16
    assert abs(figures["zero_second_mv"] + 25.5) <= 0.16


def test_second_search_steps_down_from_high_trims(deck, tmp_path):
    figures = run(deck, (-1.2, 0.0, 0.0, 0.0), (18.8, -27.3, 33.3, 51.2), tmp_path, trim0=27)
    assert figures["trim_second_sublane0"] == 19
    assert abs(figures["zero_second_mv"] - 18.8) <= 0.16
    assert abs(figures["trim_step_mv"] - 2.5) <= 0.05


def test_boundaries_past_the_first_brackets(deck, tmp_path):
    figures = run(deck, (27.0, -9.0, 0.0, 0.0), (-20.0, -75.0, 8.0, 95.0), tmp_path)
    assert abs(figures["zero_mv"] - 27.0) <= 0.16
    assert abs(figures["zero_second_mv"] + 20.0) <= 0.16
    assert abs(figures["code1_mv"] + 75.0) <= 0.2
    assert abs(figures["code6_mv"] - 8.0) <= 0.2
    assert abs(figures["code7_mv"] - 95.0) <= 0.28
    assert abs(figures["zero_spread_mv"] - 36.0) <= 0.32
    assert figures["bracketed"] == 1
    assert figures["runs_most"] > 12


def test_timing_conversion_sits_just_past_the_boundary(deck, tmp_path):
    figures = run(deck, (3.1, 2.0, -1.0, 0.5), (-16.1, -27.3, 33.3, 51.2), tmp_path)
    assert 3.1 <= 1000 * figures["high_first_0"] <= 3.1 + 0.32
    assert 51.2 <= 1000 * figures["high_3"] <= 51.2 + 0.55
    assert figures["at_high_first_0"] >= 12
    assert figures["at_high_3"] > figures["at_high_first_0"]


def test_boundary_past_the_outer_bracket_is_flagged(deck, tmp_path):
    figures = run(deck, (55.0, 0.0, 0.0, 0.0), (35.0, -27.3, 33.3, 51.2), tmp_path)
    assert figures["bracketed"] == 0
    assert figures["zero_mv"] > 39.0
    # one more conversion at the bracket's end gives the timing
    assert 1000 * figures["high_first_0"] == pytest.approx(40.0)
    assert figures["at_high_first_0"] >= 12


def test_no_trim_step_fails_the_spread(deck, tmp_path):
    figures = run(deck, (1.0, 0.0, 0.0, 0.0), (1.0, -27.3, 33.3, 51.2), tmp_path)
    assert figures["trim_step_mv"] < 0.32
    assert figures["zero_spread_steps"] > 1


def test_missing_bisection_fails(deck, tmp_path):
    garbled = deck.replace("  * BISECTION\n", "  * SEARCH\n")
    with pytest.raises(SearchError):
        run(garbled, (3.1, 2.0, -1.0, 0.5), (-16.1, -27.3, 33.3, 51.2), tmp_path)


def test_missing_figures_fail(deck, tmp_path):
    garbled = deck.replace("let zero_spread_steps =", "let zero_spread =")
    with pytest.raises(SearchError):
        run(garbled, (3.1, 2.0, -1.0, 0.5), (-16.1, -27.3, 33.3, 51.2), tmp_path)
