import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

from model.frontend import FrontEnd  # noqa: E402
from training import quarter_codes, train  # noqa: E402

STAGE_MISSION = 4
LOCK, FAILED, TIMED_OUT, BUSY, CLOCK_LOST = 1 << 3, 1 << 4, 1 << 5, 1 << 7, 1 << 8
MISSION_WORDS = 128
RESULT = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
UNKNOWN = re.compile(r"^(\d+) unknown outputs$", re.MULTILINE)

NEIGHBOURS = ((20.0,), (20.0,))
OFFSETS = (12.0, -20.0, 5.0, -8.0)


class Case:
    def __init__(self, name):
        self.name = name
        self.failed = []
        self.passed = 0

    def check(self, ok, what):
        if ok:
            self.passed += 1
        else:
            self.failed.append(what)


# REFERENCES

def received_bits(frontend, bits, delay):
    """The transmitted bit each slot samples, which moves by whole bits with the delay."""
    levels = frontend.sampled_mv(bits, delay=delay)
    best = max(range(-2, 3), key=lambda lag: np.mean((levels > 0) == frontend.transmitted(bits + lag)))
    return frontend.transmitted(bits + best), levels


def ideal_thresholds(frontend, result, count=16384):
    """Midpoint of the mean ones' and zeros' levels of each history, in unshifted quarter codes."""
    bits = np.arange(64, 64 + count)
    expected, levels = received_bits(frontend, bits, result["delay"])
    history = sum(expected[3 - i:len(expected) - 1 - i] << (3 - i) for i in range(4))
    expected, levels = expected[4:], levels[4:]
    slots = bits[4:] % 4
    ideal = np.zeros(16)
    for h in range(16):
        middle = []
        for k in range(4):
            mask = (history == h) & (slots == k)
            ones, zeros = levels[mask & (expected == 1)], levels[mask & (expected == 0)]
            if ones.size == 0 or zeros.size == 0:
                raise RuntimeError(f"history {h} of sub-lane {k} never seen")
            boundaries = frontend.boundaries_mv(k, range_=result["range"][k], trim=result["trim"][k])
            middle.append(quarter_codes(boundaries, (ones.mean() + zeros.mean()) / 2))
        ideal[h] = np.mean(middle)
    return ideal


def sign_boundaries(frontend, result):
    return [frontend.boundaries_mv(k, range_=result["range"][k], trim=result["trim"][k])[3] for k in range(4)]


# CHECKS

def check_mission(case, result):
    status = result["status"] or 0
    case.check(status & 7 == STAGE_MISSION, f"state {status & 7}, mission expected")
    case.check(not status & (FAILED | TIMED_OUT), f"status {status:#04x} has a failure or time-out flag")
    case.check(result["mission_words"] >= 64 and result["locked_words"] == result["mission_words"],
               f"locked in {result['locked_words']} of {result['mission_words']} mission words")
    case.check(result["mission_errors"] == 0, f"{result['mission_errors']} PRBS errors in mission")
    case.check(result["valid_words"] == result["mission_words"], "data_valid low in mission")
    case.check(result["unknown_words"] == 0, f"{result['unknown_words']} words with an unknown output")


def check_calibration(case, frontend, result, step_mv=3.0):
    for k, zero in enumerate(sign_boundaries(frontend, result)):
        case.check(abs(zero) <= step_mv, f"sub-lane {k}: sign boundary {zero:.1f} mV after calibration")


def check_thresholds(case, frontend, result):
    ideal = ideal_thresholds(frontend, result)
    trained = np.array(result["thresholds"])
    worst = int(np.argmax(np.abs(trained - ideal)))
    case.check(np.all(np.abs(trained - ideal) <= 4),
               f"threshold {worst} at {trained[worst]} quarter codes, ideal {ideal[worst]:.1f}")
    return ideal


# CASES

def nominal(workdir):
    case = Case("nominal")
    frontend = FrontEnd.synthetic(cursors_mv=(120.0, 15.0), crosstalk_mv=NEIGHBOURS, offset_mv=OFFSETS)
    result = run(frontend, workdir / case.name)
    check_mission(case, result)
    check_calibration(case, frontend, result)
    check_thresholds(case, frontend, result)
    return case, result


def calibration_failure(workdir):
    # Sub-lane 2 sits 200 mV off, beyond every range and trim, so it reads
    # one code whatever it is set to and the lane can't lock either.
    case = Case("calibration_failure")
    offsets = (12.0, -20.0, 200.0, -8.0)
    frontend = FrontEnd.synthetic(cursors_mv=(120.0, 15.0), crosstalk_mv=NEIGHBOURS, offset_mv=offsets)
    result = run(frontend, workdir / case.name, max_words=8000)
    status = result["status"] or 0
    case.check(result["detail"] & 0xF == 0b0100, f"failed sub-lanes {result['detail'] & 0xF:04b}, 0100 expected")
    case.check(status & FAILED and status & TIMED_OUT, f"status {status:#04x} lacks the failure and time-out flags")
    case.check(not status & BUSY and status & 7 == 0, f"status {status:#04x}: training did not stop")
    case.check(result["words"] < 8000, f"training ran {result['words']} words")
    case.check(result["range"][2] == 0 and result["trim"][2] == 16, "failed sub-lane not returned to range 0, trim 16")
    zeros = sign_boundaries(frontend, result)
    case.check(all(abs(zeros[k]) <= 3.0 for k in (0, 1, 3)), f"other sub-lanes' boundaries {zeros}")
    case.check(result["unknown_words"] == 0, f"{result['unknown_words']} words with an unknown output")
    return case, result


def post_cursor(workdir):
    # R1: 30 mV of first post-cursor puts the thresholds of histories that
    # differ in the newest decision about four codes apart.
    case = Case("post_cursor")
    frontend = FrontEnd.synthetic(cursors_mv=(120.0, 30.0), offset_mv=OFFSETS)
    result = run(frontend, workdir / case.name)
    check_mission(case, result)
    ideal = check_thresholds(case, frontend, result)
    split = np.array(result["thresholds"][8:]) - np.array(result["thresholds"][:8])
    case.check(np.all((split >= 12) & (split <= 20)), f"newest-decision splits {split.tolist()} quarter codes")
    case.check(np.all(np.abs(ideal[8:] - ideal[:8] - 16) <= 2), "reference split is not four codes")
    return case, result


def eye_at_top(workdir):
    # R5: the delay spans -0.3 to 1.59 UI, so the eye of the next bit is cut
    # by the top of the range and the complete eye lies mid-range.
    case = Case("eye_at_top")
    delay_ui = -0.3 + 0.03 * np.arange(64)
    frontend = FrontEnd.synthetic(cursors_mv=(120.0, 15.0), crosstalk_mv=NEIGHBOURS, offset_mv=OFFSETS,
                                  delay_ui=delay_ui)
    result = run(frontend, workdir / case.name)
    check_mission(case, result)
    end = result["eye_start"] + result["eye_length"] - 1
    case.check(end < 63, f"chosen run {result['eye_start']} to {end} is the one cut by the top")
    case.check(abs(delay_ui[result["delay"]] - 0.5) <= 0.1, f"delay {result['delay']} at {delay_ui[result['delay']]:.2f} UI")
    top = sweep_errors(result["trace"], 63)
    case.check(top == 0, f"{top} errors at code 63, so the eye does not reach the top")
    return case, result


def unequal_shifts(workdir):
    # S2: lvl_up and lvl_dn move the boundaries by unequal amounts, which
    # the thresholds must not take as ISI.
    case = Case("unequal_shifts")
    frontend = FrontEnd.synthetic(cursors_mv=(120.0, 20.0), crosstalk_mv=((10.0,), (10.0,)), offset_mv=OFFSETS,
                                  lvl_up_mv=100.0, lvl_dn_mv=-150.0)
    result = run(frontend, workdir / case.name)
    check_mission(case, result)
    check_thresholds(case, frontend, result)
    return case, result


def reset_in_training(workdir):
    case = Case("reset_in_training")
    frontend = FrontEnd.synthetic(cursors_mv=(120.0, 15.0), crosstalk_mv=NEIGHBOURS, offset_mv=OFFSETS)
    result = run(frontend, workdir / case.name, reset_at_word=2500)
    case.check(result["reset_values"] is True, "outputs not at their reset values during reset")
    check_mission(case, result)
    check_calibration(case, frontend, result)
    return case, result


def clock_stop(workdir):
    # A delay line that loses the clock above code 40, as clk_delay might at
    # a slow corner. The sweep rests at code 40, steps to 41 and clk_word
    # stops there. The watchdog walks the code back to 40, the sweep ends
    # with the codes it has judged and training goes on to mission.
    case = Case("clock_stop")
    stop_above = 40
    frontend = FrontEnd.synthetic(cursors_mv=(120.0, 15.0), crosstalk_mv=NEIGHBOURS, offset_mv=OFFSETS)
    result = run(frontend, workdir / case.name, stop_above=stop_above)
    check_mission(case, result)
    status = result["status"] or 0
    case.check(status & CLOCK_LOST, f"status {status:#05x} lacks the clock watchdog flag")

    stops, starts, delay = clock_stops(result["trace"])
    case.check(len(stops) == 1 and len(starts) == 1 and starts[0] > stops[0],
               f"clk_word stopped {len(stops)} and restarted {len(starts)} times, once each expected")
    if len(stops) and len(starts) and starts[-1] > stops[0]:
        stopped_words = int(starts[-1] - stops[0])
        case.check(stopped_words <= 48, f"clk_word stopped for {stopped_words} words")
        case.check(delay[stops[0] - 1] == stop_above + 1, f"stopped at code {delay[stops[0] - 1]}")
        case.check(delay[starts[-1]] == stop_above, f"delay {delay[starts[-1]]} when clk_word restarted, "
                   f"{stop_above} expected")
        case.check(np.all(delay[starts[-1]:] <= stop_above), "delay above the last good code after the restart")
        print(f"clock_stop: clk_word stopped at word {int(stops[0])} for {stopped_words} words, "
              f"restarted at code {delay[starts[-1]]}")
    steps = np.abs(np.diff(delay))
    case.check(steps.max() <= 1, f"delay jumped by {steps.max()} codes in one word")

    end = result["eye_start"] + result["eye_length"] - 1
    case.check(end <= stop_above, f"chosen run {result['eye_start']} to {end} passes the stop")
    case.check(result["sweep_top"] == 63, f"sweep top register reads {result['sweep_top']}")
    return case, result


def clock_stops(trace):
    """Words of a training trace at which clk_word stopped and at which it ran again, and every word's delay."""
    rows = np.genfromtxt(trace, delimiter=",", names=True)
    names = rows.dtype.names or ()
    if rows.size < 2 or "delay" not in names or "clk_word_running" not in names:
        raise RuntimeError(f"{trace} holds no delay and clk_word_running columns")
    running, delay = np.atleast_1d(rows["clk_word_running"]), np.atleast_1d(rows["delay"])
    if not np.all(np.isin(running, (0, 1))) or not np.all(np.isin(delay, np.arange(64))):
        raise RuntimeError(f"{trace} has a clk_word_running other than 0 or 1, or a delay outside 0 to 63")
    running = running.astype(int)
    stops = np.flatnonzero(np.diff(running) == -1) + 1
    starts = np.flatnonzero(np.diff(running) == 1) + 1
    return stops, starts, delay.astype(int)


def sweep_errors(trace, code):
    rows = np.genfromtxt(trace, delimiter=",", names=True)
    sweep = (rows["state"] == 2) & (rows["delay"] == code)
    return int(rows["sync_errors"][sweep].sum()) if sweep.any() else -1


def run(frontend, workdir, **limits):
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "frontend.json"
    frontend.save(path)
    return train(path, workdir, mission_words=MISSION_WORDS, **limits)


# RESET TEST

def reset_test(workdir):
    """The Icarus reset test: unknown outputs and other failed checks."""
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "tb_reset.vvp"
    benches = ROOT / "tests" / "rtl"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [benches / "tb_reset.sv"]
    subprocess.run(["iverilog", "-g2012", "-I", str(benches), "-o", str(image), *map(str, sources)], check=True,
                   capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    counts = RESULT.findall(output)
    unknowns = UNKNOWN.findall(output)
    if len(counts) != 1 or len(unknowns) != 1:
        raise RuntimeError(f"no pass, fail and unknown counts from the reset test:\n{output}")
    failed = int(counts[0][1])
    unknown = int(unknowns[0])
    return unknown, failed - unknown


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_")) / "logic"
    failures = 0
    cases = 0

    start = time.process_time()
    unknown, other = reset_test(workdir / "reset_test")
    cases += 1
    failures += other
    print(f"case reset_test: {unknown} unknown outputs, {other} other failed checks")

    for function in (nominal, calibration_failure, post_cursor, eye_at_top, unequal_shifts, reset_in_training,
                     clock_stop):
        case, result = function(workdir)
        cases += 1
        failures += len(case.failed)
        verdict = "pass" if not case.failed else "MISS " + "; ".join(case.failed)
        print(f"case {case.name}: {verdict} ({case.passed} checks passed, {result['words']} training words, "
              f"{result['cpu_s']:.1f} CPU-s, delay {result['delay']}, ranges {result['range']}, "
              f"trims {result['trim']}, thresholds {result['thresholds']})")
    children = os.times()
    print(f"bench CPU {time.process_time() - start + children.children_user + children.children_system:.0f} s")

    print(f"failures = {failures}")
    print(f"cases_run = {cases}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
