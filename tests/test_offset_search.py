import re
import shutil
import subprocess
from pathlib import Path

import pytest

from deck_blocks import SearchError, block

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "offset.sp"

# STAND-IN SUB-LANE
STEP_MV = 2.5          # input-referred trim step, against the deck's nominal 2.7 mV
GAIN_PS_PER_MV = 2.2
CODE_PS = 25.0
STEP_LEAD_PS = 180.0
LINE_OHMS = 50.0
TERMINATION_OHMS = 75.0
RESOLUTION_MV = 0.25


def boundary_mv(offset_mv, range_codes, trim, ramp_range):
    return offset_mv - (range_codes * ramp_range + trim - 16) * STEP_MV


def logic_rule(offset_mv, range_codes, cal_mv):
    """Trims, range, trim and failure flag as the logic's bisection leaves them on the stand-in in cal."""
    trims = []
    kept = None
    for ramp_range in range(4):
        trim = 0
        last_one = False
        for bit in range(4, -1, -1):
            trim |= 1 << bit
            last_one = cal_mv >= boundary_mv(offset_mv, range_codes, trim, ramp_range)
            if last_one:
                trim &= ~(1 << bit)
        trims.append(trim)
        at_end = (trim == 0 and last_one) or (trim == 31 and not last_one)
        if not at_end and (kept is None or abs(trim - 16) < abs(trims[kept] - 16)):
            kept = ramp_range
    if kept is None:
        return trims, 0, 16, 1
    return trims, kept, trims[kept], 0


def harness(text, offset_mv, range_codes, cal_mv):
    """The deck's search and offset blocks, fed by a noiseless sub-lane with a known code and lead."""
    constants = block(text, ".control", "* INPUT DIVIDER")
    divider = block(text, "* INPUT DIVIDER", "* SAMPLING EDGE")
    divider = "\n".join(line for line in divider.splitlines() if not line.startswith("save "))
    record = block(text, "* CONVERSION RECORD", "* CONVERSIONS")
    brackets = block(text, "    * LEAD BRACKETS", "  let one = code ge 4")
    search = block(text, "  * THRESHOLD ESTIMATE", "  * CONTROLS FOR THIS CONVERSION")
    settings = block(text, "    * NEXT SETTINGS", "  let conversion = conversion + 1")
    figures = block(text, "* FIGURES", "rusage all")
    ratio = TERMINATION_OHMS / (LINE_OHMS + TERMINATION_OHMS)
    applied = f"""  let applied_trim[conversion] = (@vtrim0[dc] gt half) + 2*(@vtrim1[dc] gt half) + 4*(@vtrim2[dc] gt half)
  let applied_trim[conversion] = applied_trim[conversion] + 8*(@vtrim3[dc] gt half) + 16*(@vtrim4[dc] gt half)
  let applied_range[conversion] = (@vrange0[dc] gt half) + 2*(@vrange1[dc] gt half)
  let applied_cal[conversion] = @vcal[dc] gt half
  let applied_input[conversion] = (@vsource[dc] - common)*{ratio}"""
    return f"""search of the offset bench on a known sub-lane
Vdd vdd 0 1.8
Vtt vtt 0 0.9
Vsource source 0 0.9
Rline source pad {LINE_OHMS}
Rterm pad vtt {TERMINATION_OHMS}
Vcal cal 0 1.8
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vrange0 range0 0 0
Vrange1 range1 0 0
{constants}
{divider}
let lost = 0
let first_edge = 1n
{record}

* STAND-IN
let offset_mv = {offset_mv}
let range_codes = {range_codes}
let cal_mv = {cal_mv}
let step_mv = {STEP_MV}
let gain = {GAIN_PS_PER_MV}p
let code_lead = {CODE_PS}p
let step_lead = {STEP_LEAD_PS}p
let applied_trim = vector($&most + 2)*0
let applied_range = vector($&most + 2)*0
let applied_cal = vector($&most + 2)*0
let applied_input = vector($&most + 2)*0
let conversion = 0
{applied}

let conversion = 1
while stage < 3
  if conversion >= $&most
    let lost = 1
    let stage = 3
  end
  let read = conversion - 2
  let code = -1
  let lead = 0
  let valid = 0
  if (read >= 0) and (stage < 3)
    let boundary = offset_mv - (range_codes*applied_range[read] + applied_trim[read] - 16)*step_mv
    let drive = 1e3*applied_input[read] - boundary
    if applied_cal[read]
      let drive = cal_mv - boundary
    end
    let lead = step_lead + gain*drive
    let code = 4 + floor(gain*drive/code_lead)
    if code < 0
      let code = 0
    end
    if code > 7
      let code = 7
    end
    let valid = 1
{brackets}
  let one = code ge 4
{search}
  if stage < 3
{settings}
{applied}
  let conversion = conversion + 1
end
{figures}
.endc
.end
"""


def run(text, tmp_path, offset_mv, range_codes=7, cal_mv=2.0):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SearchError("ngspice is not installed")
    path = tmp_path / "search.sp"
    path.write_text(harness(text, offset_mv, range_codes, cal_mv))
    try:
        result = subprocess.run([ngspice, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        raise SearchError("the search did not end within 60 s")
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if re.search(r"error|warning|no such|invalid", line, re.IGNORECASE)]
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
    wanted = ("range", "trim", "calibration_failed", "conversions") + tuple(f"search_trim{k}" for k in range(4))
    missing = [name for name in wanted if name not in figures]
    if result.returncode != 0 or errors or missing or "searches stopped early" in output:
        raise SearchError(f"the search failed or printed no {', '.join(missing) or 'figures'}:\n{output[-3000:]}")
    pattern = r"^conversion \d+: range (\S+), trim (\S+), input (\S+) mV"
    probes = [tuple(float(value) for value in probe) for probe in re.findall(pattern, output, re.MULTILINE)]
    return figures, probes


def first_probes(probes, final_trim):
    """Inputs of the first two conversions of the offset search at trim 16 and of the one at the final trim."""
    start = next(k for k, (_, _, input_mv) in enumerate(probes) if input_mv != 0)
    trimmed = next(k for k in range(start + 2, len(probes)) if probes[k][1] == final_trim)
    return [input_mv for _, _, input_mv in probes[start:start + 2]], [input_mv for _, _, input_mv in probes[trimmed:trimmed + 2]]


def check(figures, offset_mv, range_codes=7, cal_mv=2.0):
    trims, kept, trim, failed = logic_rule(offset_mv, range_codes, cal_mv)
    assert [figures[f"search_trim{k}"] for k in range(4)] == trims
    assert (figures["range"], figures["trim"], figures["calibration_failed"]) == (kept, trim, failed)
    assert abs(figures["untrimmed_mv"] - boundary_mv(offset_mv, range_codes, 16, kept)) <= RESOLUTION_MV / 2
    assert abs(figures["trimmed_mv"] - boundary_mv(offset_mv, range_codes, trim, kept)) <= RESOLUTION_MV / 2


@pytest.fixture(scope="module")
def deck():
    return DECK.read_text()


@pytest.fixture(scope="module")
def inside(deck, tmp_path_factory):
    return run(deck, tmp_path_factory.mktemp("inside"), 13.3)


def test_offset_inside_the_reach(inside):
    figures, _ = inside
    assert logic_rule(13.3, 7, 2.0) == ([20, 13, 6, 0], 1, 13, 0)
    check(figures, 13.3)
    assert abs(figures["untrimmed_mv"] + 4.2) <= RESOLUTION_MV / 2
    assert abs(figures["trimmed_mv"] - 3.3) <= RESOLUTION_MV / 2
    assert figures["conversions"] == 30


# The searches start where the offsets are expected, which is what keeps the bench short.
def test_first_probes_straddle_the_offsets(inside):
    _, probes = inside
    untrimmed, trimmed = first_probes(probes, 13)
    assert min(untrimmed) < -4.2 < max(untrimmed)
    assert min(trimmed) < 3.3 < max(trimmed)
    assert max(untrimmed) - min(untrimmed) == pytest.approx(3.0)
    assert max(trimmed) - min(trimmed) == pytest.approx(3.0)


def test_lower_range_nearer_trim_16(deck, tmp_path):
    figures, _ = run(deck, tmp_path, 5.7, cal_mv=-2.9)
    assert logic_rule(5.7, 7, -2.9) == ([19, 12, 5, 0], 0, 19, 0)
    check(figures, 5.7, cal_mv=-2.9)
    assert figures["conversions"] == 28


def test_lower_range_on_a_tie(deck, tmp_path):
    figures, _ = run(deck, tmp_path, 13.1, range_codes=8)
    assert logic_rule(13.1, 8, 2.0) == ([20, 12, 4, 0], 0, 20, 0)
    check(figures, 13.1, range_codes=8)


def test_trim_16_is_measured_once(deck, tmp_path):
    figures, _ = run(deck, tmp_path, 20.9)
    check(figures, 20.9)
    assert figures["trim"] == 16
    assert figures["trimmed_mv"] == figures["untrimmed_mv"]


# A range step of 30 codes puts an end of one range against a trim one code from the end of the next.
def test_trim_31_is_an_end(deck, tmp_path):
    figures, _ = run(deck, tmp_path, 40.4, range_codes=30)
    assert logic_rule(40.4, 30, 2.0) == ([31, 1, 0, 0], 1, 1, 0)
    check(figures, 40.4, range_codes=30)


def test_trim_30_is_kept(deck, tmp_path):
    figures, _ = run(deck, tmp_path, 38.1, range_codes=30)
    assert logic_rule(38.1, 30, 2.0) == ([30, 0, 0, 0], 0, 30, 0)
    check(figures, 38.1, range_codes=30)


@pytest.mark.parametrize("offset_mv, end", [(95.3, 31), (-41.7, 0)])
def test_offset_beyond_every_setting(deck, tmp_path, offset_mv, end):
    figures, _ = run(deck, tmp_path, offset_mv)
    assert [figures[f"search_trim{k}"] for k in range(4)] == [end] * 4
    assert (figures["range"], figures["trim"], figures["calibration_failed"]) == (0, 16, 1)
    assert abs(figures["untrimmed_mv"] - offset_mv) <= RESOLUTION_MV / 2
    assert "trimmed_mv" not in figures


def test_missing_label_fails(deck, tmp_path):
    with pytest.raises(SearchError):
        run(deck.replace("  * THRESHOLD ESTIMATE\n", "  * ESTIMATE\n"), tmp_path, 13.3)


@pytest.mark.parametrize("first, last", [("  * RANGE AND TRIM SEARCH", "  * RANGE KEPT"), ("  * OFFSETS", "  * CONTROLS FOR")])
def test_missing_search_fails(deck, tmp_path, first, last):
    start = deck.index(first)
    with pytest.raises(SearchError):
        run(deck[:start] + deck[deck.index(last, start):], tmp_path, 13.3)


@pytest.mark.parametrize("line, garbled", [
    ("        let result = stream_low[stream]", "        let result = stream_low[str"),
    ("      let final_trim = trims[kept]", "      let final_trim = trim_list[kept]"),
    ("        let found[task] = 1e3*(low + high)/2", "        let found[task] = 1e3*(low + high)/"),
    ("      let stage = 1\n    end\n", "      let stage = 1\n"),
])
def test_garbled_search_fails(deck, tmp_path, line, garbled):
    assert line in deck
    with pytest.raises(SearchError):
        run(deck.replace(line, garbled), tmp_path, 13.3)


def test_missing_figures_fail(deck, tmp_path):
    with pytest.raises(SearchError):
        run(deck.replace('echo "calibration_failed', 'echo "failed'), tmp_path, 13.3)
